# rb_tap layout

source layout/template.tcl
load rb_tap -silent
rb::begin rb_tap 3

# paint well
rb::nwell

# add pSD with a closed hole over the NWell tie
# A hole open to the top edge left pSD.a and pSD.b notches against the
# flipped row above.
rb::psd_band {0.48 1.90 0.96 2.84}

# centre both ties
set column [expr {($rb::width - $rb::contact_size) / 2}]

# tie NWell to VDD, drawn as nsd so that no nBuLay is written
rb::tie nsc $column 2.12 2 VDD

# tie the substrate to VSS on its own pSD island, which the kit's output grows from the diffusion
rb::tie psc $column 0.37 2 VSS

# make rails and label ports
rb::rail_pins

rb::finish build
quit -noprompt
