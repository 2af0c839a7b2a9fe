# rb_tiehi layout

source layout/template.tcl
load rb_tiehi -silent
rb::begin rb_tiehi 3

# rails, well and select
rb::rails
rb::nwell
rb::psd_band

# diode-connected NMOS holds the gate low; the PMOS drives HI
rb::paint_rect ndiff 0.105 0.27 0.915 0.67
rb::paint_rect pdiff 0.105 1.70 0.915 2.88

# gate, with its contact pad on the right track
rb::paint_rect poly 0.445 0.09 0.575 3.06
rb::paint_rect poly 0.575 0.77 1.35 1.07
rb::contacts pc 1.12 0.84 1

# NMOS drain tied to the gate
rb::contacts ndc 0.175 0.38 1
rb::paint_rect m1 0.135 0.33 0.345 1.05
rb::paint_rect m1 0.135 0.79 1.305 1.05

# NMOS source to VSS
rb::contacts ndc 0.685 0.34 1
rb::paint_rect m1 0.685 0 0.845 0.55

# PMOS drain is the output
rb::contacts pdc 0.175 1.77 3
rb::paint_rect m1 0.135 1.23 0.345 2.66

# PMOS source to VDD
rb::contacts pdc 0.685 1.97 3
rb::paint_rect m1 0.685 1.92 0.845 3.15

# ports
rb::pin HI m1 0.135 1.23 0.345 2.66 output
rb::rail_pins

rb::finish build
quit -noprompt
