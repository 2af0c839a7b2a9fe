# rowbase platform without its decap key (test case)

# views
set tech_lef {${PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef}
set cell_lef build/lef/rowbase.lef
set libraries {
    typ_1p20V_25C build/lib/rowbase_typ_1p20V_25C.lib
    slow_1p08V_125C build/lib/rowbase_slow_1p08V_125C.lib
}

# cell models that the proof reads into Yosys and into Icarus Verilog
set sat_models build/verilog/*.v
set sim_models build/verilog/*.v

# rows and tracks
set site rb_site
set tracks tech/tracks.tcl

# Metal1 rails at the width of the cells' own rails
set rail_width 0.26

# well ties, which rowbase's logic cells leave to rb_tap
set tap rb_tap
set tap_distance 18

# row cells
set fillers {rb_fill_4 rb_fill_2 rb_fill_1}
set row_cells all

# constants, spares and input protection
set tie_high {rb_tiehi HI}
set tie_low {rb_tielo LO}
set spares {rb_inv_1 rb_tielo rb_inv_4 rb_tiehi rb_buf_2 rb_tielo rb_nand2_1 rb_tiehi rb_aoi21_1 rb_tielo}
set antenna rb_antenna

# clock tree
set clock_buffers {rb_buf_2}

# cells that synthesis must not map onto
set dont_use {rb_tap rb_fill_* rb_decap_* rb_tiehi rb_tielo rb_antenna}
