# rb_aoi21_1 layout

source layout/template.tcl
load rb_aoi21_1 -silent
rb::begin rb_aoi21_1 5

# paint well and select
rb::nwell
rb::psd_band

# lay out gates B, A1 and A2, leaving track 0 free for B
rb::columns {c g c g c g c} 0.465
rb::ndiff 0.74
rb::pdiff 1.12

# paint the gates
rb::gate 0
rb::gate 1
rb::gate 2

# contact the gates between the rows
# The A1 contact sits on its own gate, so that its pad keeps Gat.b from gate A2.
rb::gate_contact 0 1.39 0
rb::gate_contact_at 1.38 1.22 1
rb::gate_contact 4 1.39 2

# contact the NMOS, leaving the node between A1 and A2 bare
# The VSS columns get one contact each, so that the Y and A2 strips above them
# keep M1.b from their Metal1.
rb::column_contacts ndc 0 0.34 1 VSS
rb::column_contacts ndc 1 0.38 2
rb::column_contacts ndc 3 0.34 1 VSS

# contact the PMOS, Y and P below, VDD in the middle column
rb::column_contacts pdc 0 1.87 3
rb::column_contacts pdc 1 1.87 3
rb::column_contacts pdc 2 2.31 2 VDD
rb::column_contacts pdc 3 1.87 3

# join P across the VDD column
set p_left [lindex $rb::contact_xs 1]
set p_right [expr {[lindex $rb::contact_xs 3] + $rb::contact_size}]
rb::paint_rect m1 $p_left 1.82 $p_right 2.08

# join the NMOS drain to the Y strip
set y_drain [expr {[lindex $rb::contact_xs 1] + $rb::contact_size}]
rb::paint_rect m1 [lindex [rb::strip 1 0 0] 0] 0.73 $y_drain 0.94

# join the A1 contact to its strip
rb::paint_rect m1 1.30 1.17 [lindex [rb::strip 3 0 0] 2] 1.43

# paint and label ports
rb::pin A1 m1 {*}[rb::strip 3 0.33 1.64] input
rb::pin A2 m1 {*}[rb::strip 4 0.73 1.64] input
rb::pin B m1 {*}[rb::strip 0 0.905 2.035] input
rb::pin Y m1 {*}[rb::strip 1 0.73 2.72] output
rb::rail_pins

rb::finish build
quit -noprompt
