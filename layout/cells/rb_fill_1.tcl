# rb_fill_1 layout

source layout/template.tcl
load rb_fill_1 -silent
rb::begin rb_fill_1 1

# rails, well and select only
rb::rails
rb::nwell
rb::psd_band
rb::rail_pins

rb::finish build
quit -noprompt
