# rb_fill_1 layout

source layout/template.tcl
load rb_fill_1 -silent
rb::begin rb_fill_1 1

# paint well and select only
rb::nwell
rb::psd_band

# make rails and label ports
rb::rail_pins

rb::finish build
quit -noprompt
