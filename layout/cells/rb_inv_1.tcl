# rb_inv_1 layout

source layout/template.tcl
load rb_inv_1 -silent
rb::begin rb_inv_1 3

# paint well and select
rb::nwell
rb::psd_band

# paint diffusion, drain column on the left
rb::columns {c g c}
rb::ndiff 0.74
rb::pdiff 1.12

# paint the gate with its contact on the A track
rb::gate
rb::gate_contact 2 1.39

# contact both drains under the Y strip
rb::drain_contacts ndc 0.38 2
rb::drain_contacts pdc 1.83 3

# tie the sources to the rails
rb::source_contacts ndc 0.34 2 VSS
rb::source_contacts pdc 1.97 3 VDD

# paint and label ports, A over four tracks
rb::pin A m1 {*}[rb::strip 2 0.905 2.455] input
rb::pin Y m1 {*}[rb::strip 0 0.33 2.72] output
rb::rail_pins

rb::finish build
quit -noprompt
