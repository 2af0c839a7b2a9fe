# sg13g2_stdcell platform

# views, read in place from the kit
set tech_lef {${PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef}
set cell_lef {${PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef}
set libraries {
    typ_1p20V_25C {${PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib}
    slow_1p08V_125C {${PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib}
}

# Prove against the Liberty functions, because Yosys cannot read the kit's
# Verilog models (UDPs, and ifnone in their specify blocks). Icarus Verilog
# reads them with a warning for each ifnone.
set sat_models {${PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib}
set sim_models {
    ${PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
    ${PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
}

# rows and tracks, from the installed flow's ihp-sg13g2 platform
set site CoreSite
set tracks {${FLOW_HOME}/platforms/ihp-sg13g2/make_tracks.tcl}

# Metal1 rails at the kit cells' 0.44 um
set rail_width 0.44

# The kit's cells carry their own well ties, so the rows get no taps.
set tap {}
set tap_distance {}

# row cells
set fillers {sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}
set decap sg13g2_decap_4
set row_cells {sg13g2_decap_4 sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4}

# constants: TIEHI_CELL_AND_PORT and TIELO_CELL_AND_PORT of the flow's config.mk
set tie_high {sg13g2_tiehi L_HI}
set tie_low {sg13g2_tielo L_LO}

# The comparison is of the mapped logic, so the kit block gets no spares and
# no antenna cells.
set spares {}
set antenna {}

# clock tree
set clock_buffers {sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8 sg13g2_buf_16}

# Keep synthesis off the fill, decap, tie and antenna cells, and off the
# config.mk's DONT_USE_CELLS (sg13g2_lgcp_1 to sg13g2_dfrbp_2).
set dont_use {
    sg13g2_fill_* sg13g2_decap_* sg13g2_tiehi sg13g2_tielo sg13g2_antennanp
    sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2
}
