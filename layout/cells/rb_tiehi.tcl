# rb_tiehi layout

source layout/template.tcl
load rb_tiehi -silent
rb::begin rb_tiehi 3

# paint well and select
rb::nwell
rb::psd_band

# lay out one gate between two contact columns
rb::columns {c g c}

# paint diffusion
# The diode-connected NMOS holds the gate low and the PMOS drives HI.
rb::ndiff 0.40
rb::pdiff 1.18

# paint the gate with its contact on the right track
rb::gate
rb::gate_contact 2 0.84

# tie the NMOS drain to the gate
rb::drain_contacts ndc 0.38 1
rb::paint_rect m1 {*}[rb::strip 0 0.33 1.05]
rb::paint_rect m1 {*}[rb::strip {0 2} 0.79 1.05]

# contact the PMOS drain under HI
rb::drain_contacts pdc 1.77 3

# tie the sources to the rails
rb::source_contacts ndc 0.34 1 VSS
rb::source_contacts pdc 1.97 3 VDD

# paint and label ports
rb::pin HI m1 {*}[rb::strip 0 1.23 2.66] output
rb::rail_pins

rb::finish build
quit -noprompt
