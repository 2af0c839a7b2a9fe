# rb_inv_1 layout

source layout/template.tcl
load rb_inv_1 -silent
rb::begin rb_inv_1 3

# rails, well and select
rb::rails
rb::nwell
rb::psd_band

# diffusion, drain column on the left
rb::paint_rect ndiff 0.105 0.27 0.915 1.01
rb::paint_rect pdiff 0.105 1.76 0.915 2.88

# gate, with its contact pad on the right track
rb::paint_rect poly 0.445 0.09 0.575 3.06
rb::paint_rect poly 0.575 1.32 1.35 1.62
rb::paint_rect poly 1.05 1.32 1.35 1.62
rb::contacts pc 1.12 1.39 1

# drain contacts and output strip
rb::contacts ndc 0.175 0.38 2
rb::contacts pdc 0.175 1.83 3
rb::paint_rect m1 0.135 0.33 0.345 2.72

# source contacts to the rails
rb::contacts ndc 0.685 0.34 2
rb::paint_rect m1 0.685 0 0.845 0.89
rb::contacts pdc 0.685 1.97 3
rb::paint_rect m1 0.685 1.92 0.845 3.15

# input strip over four tracks
rb::paint_rect m1 1.095 0.905 1.305 2.455

# ports
rb::pin A m1 1.095 0.905 1.305 2.455 input
rb::pin Y m1 0.135 0.33 0.345 2.72 output
rb::rail_pins

rb::finish build
quit -noprompt
