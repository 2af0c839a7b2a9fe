# rb_tielo layout

source layout/template.tcl
load rb_tielo -silent
rb::begin rb_tielo 3

# paint well and select
rb::nwell
rb::psd_band

# lay out one gate between two contact columns
rb::columns {c g c}

# paint diffusion
# The diode-connected PMOS holds the gate high and the NMOS drives LO.
rb::ndiff 0.81
rb::pdiff 0.40

# paint the gate with its contact on the right track
rb::gate
rb::gate_contact 2 2.05

# tie the PMOS drain to the gate
rb::drain_contacts pdc 2.55 1
rb::paint_rect m1 {*}[rb::strip 0 2.00 2.76]
rb::paint_rect m1 {*}[rb::strip {0 2} 2.00 2.26]

# contact the NMOS drain under LO
rb::drain_contacts ndc 0.38 2

# tie the sources to the rails
rb::source_contacts pdc 2.55 1 VDD
rb::source_contacts ndc 0.34 2 VSS

# paint and label ports
rb::pin LO m1 {*}[rb::strip 0 0.33 1.82] output
rb::rail_pins

rb::finish build
quit -noprompt
