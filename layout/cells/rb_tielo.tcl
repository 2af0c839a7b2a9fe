# rb_tielo layout

source layout/template.tcl
load rb_tielo -silent
rb::begin rb_tielo 3

# rails, well and select
rb::rails
rb::nwell
rb::psd_band

# diode-connected PMOS holds the gate high; the NMOS drives LO
rb::paint_rect ndiff 0.105 0.27 0.915 1.08
rb::paint_rect pdiff 0.105 2.48 0.915 2.88

# gate, with its contact pad on the right track
rb::paint_rect poly 0.445 0.09 0.575 3.06
rb::paint_rect poly 0.575 1.98 1.35 2.28
rb::contacts pc 1.12 2.05 1

# PMOS drain tied to the gate
rb::contacts pdc 0.175 2.55 1
rb::paint_rect m1 0.135 2.00 0.345 2.76
rb::paint_rect m1 0.135 2.00 1.305 2.26

# PMOS source to VDD
rb::contacts pdc 0.685 2.55 1
rb::paint_rect m1 0.685 2.50 0.845 3.15

# NMOS drain is the output
rb::contacts ndc 0.175 0.38 2
rb::paint_rect m1 0.135 0.33 0.345 1.82

# NMOS source to VSS
rb::contacts ndc 0.685 0.34 2
rb::paint_rect m1 0.685 0 0.845 0.89

# ports
rb::pin LO m1 0.135 0.33 0.345 1.82 output
rb::rail_pins

rb::finish build
quit -noprompt
