# rb_nand2_1 layout

source layout/template.tcl
load rb_nand2_1 -silent
rb::begin rb_nand2_1 4

# paint well and select
rb::nwell
rb::psd_band

# lay out gates A and B, keeping track 0 clear of diffusion for pin A
rb::columns {c g c g c} 0.495
rb::ndiff 0.74
rb::pdiff 1.12

# paint the gates with their contacts in the band between the rows
rb::gate 0
rb::gate 1
rb::gate_contact 0 1.30 0
rb::gate_contact 3 1.30 1

# tie the PMOS sources on both sides to VDD
# Column 2 has two contacts from 2.31 um, so that its Metal1 stops 0.18 um
# above the end of B's strip and B keeps the 1.89 um track.
rb::column_contacts pdc 0 1.97 3 VDD
rb::column_contacts pdc 2 2.31 2 VDD

# contact the shared PMOS drain under the Y strip
rb::column_contacts pdc 1 1.83 3

# contact the NMOS drain and source
# The series node in column 1 is shared diffusion without a contact. The
# source has a single contact, so that B's strip can start at 0.73 um and
# keep the 1.05 um track.
rb::column_contacts ndc 0 0.38 2
rb::column_contacts ndc 2 0.34 1 VSS

# join the NMOS drain to the Y strip below gate A
rb::paint_rect m1 [lindex $rb::contact_xs 0] 0.33 [rb::track_x 2] 0.54

# paint and label ports, B between the VSS and VDD metal of column 2
rb::pin A m1 {*}[rb::strip 0 0.905 2.035] input
rb::pin B m1 {*}[rb::strip 3 0.73 2.08] input
rb::pin Y m1 {*}[rb::strip 2 0.33 2.72] output
rb::rail_pins

rb::finish build
quit -noprompt
