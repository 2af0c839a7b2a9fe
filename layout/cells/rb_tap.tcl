# rb_tap layout

source layout/template.tcl
load rb_tap -silent
rb::begin rb_tap 3

# rails and well
rb::rails
rb::nwell

# pSD band with a closed hole over the NWell tie; a hole open to the top
# edge left pSD.a and pSD.b notches against the flipped row above
rb::psd_add 0 1.39 1.44 1.90
rb::psd_add 0 1.90 0.48 2.84
rb::psd_add 0.96 1.90 1.44 2.84
rb::psd_add 0 2.84 1.44 3.15

# NWell tie, drawn as nsd so that no nBuLay is written
rb::paint_rect nsd 0.57 2.05 0.87 2.69
rb::contacts nsc 0.64 2.12 2
rb::paint_rect m1 0.64 2.07 0.80 3.15

# substrate tie on its own pSD island, which the kit's output grows from the diffusion
rb::paint_rect psd 0.57 0.30 0.87 0.94
rb::contacts psc 0.64 0.37 2
rb::paint_rect m1 0.64 0 0.80 0.92

rb::rail_pins

rb::finish build
quit -noprompt
