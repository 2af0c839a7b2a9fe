# rowbase Liberty writer

namespace eval liberty {}

proc liberty::fail {message} {
    return -code error "liberty: $message"
}

# read cell widths and heights from a LEF
proc liberty::sizes {lef} {
    set text [ngs::read_file $lef]
    set sizes {}
    foreach {match cell width height} [regexp -all -inline {MACRO\s+(\S+)[^M]*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text] {
        dict set sizes $cell [list $width $height]
    }
    return $sizes
}

proc liberty::areas {lef} {
    set areas {}
    dict for {cell size} [sizes $lef] {
        lassign $size width height
        dict set areas $cell [expr {$width * $height}]
    }
    return $areas
}

proc liberty::number {value} {
    return [format %.6g $value]
}

proc liberty::list_text {values} {
    return [join [lmap value $values {number $value}] ", "]
}

proc liberty::table {name template slews loads rows indent} {
    if {[llength $rows] != [llength $slews]} {
        fail "table $name has [llength $rows] rows for [llength $slews] slews"
    }
    set out {}
    lappend out "$indent$name ($template) \{"
    lappend out "$indent  index_1 (\"[list_text $slews]\");"
    lappend out "$indent  index_2 (\"[list_text $loads]\");"
    lappend out "$indent  values ( \\"
    set last [expr {[llength $rows] - 1}]
    set index 0
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            fail "table $name has a row of [llength $row] values for [llength $loads] loads"
        }
        foreach value $row {
            if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
                fail "table $name holds $value, which is not a number"
            }
        }
        set end [expr {$index == $last ? " \\" : ", \\"}]
        lappend out "$indent    \"[list_text $row]\"$end"
        incr index
    }
    lappend out "$indent  );"
    lappend out "$indent\}"
    return [join $out \n]
}

# name the template of a table size
# A table must be the size of the template that it names, because ABC's
# Liberty reader asserts on one that is not. A load index of another length
# therefore gets its own template.
proc liberty::template_suffix {slews loads base_loads} {
    if {[llength $loads] == [llength $base_loads]} {
        return ""
    }
    return "_[llength $slews]x[llength $loads]"
}

proc liberty::cell_text {cell data area slews loads {suffix ""}} {
    set kind [dict get $data kind]
    set out {}
    lappend out "  cell ($cell) \{"
    lappend out "    area : [number $area];"
    if {$kind in {physical filler decap antenna}} {
        lappend out \
            "    dont_touch : true;" \
            "    dont_use : true;"
        if {$kind eq "filler"} {
            lappend out "    is_filler_cell : true;"
        }
        if {$kind eq "decap"} {
            lappend out "    is_decap_cell : true;"
        }
    }

    # write supply pins
    lappend out \
        "    pg_pin (VDD) \{" \
        "      pg_type : primary_power;" \
        "      voltage_name : \"VDD\";" \
        "    \}" \
        "    pg_pin (VSS) \{" \
        "      pg_type : primary_ground;" \
        "      voltage_name : \"VSS\";" \
        "    \}"

    # write the mean leakage, then that of every input state
    # A decap has one state and no when, so it gets the mean alone, as the
    # kit's sg13g2_decap_4 does.
    set leakage [dict get $data leakage]
    if {[llength $leakage] > 0} {
        set total 0.0
        foreach item $leakage {
            set total [expr {$total + [lindex $item 1]}]
        }
        lappend out "    cell_leakage_power : [number [expr {$total / [llength $leakage]}]];"
        foreach item [expr {$kind eq "decap" ? {} : $leakage}] {
            lassign $item when value
            lappend out "    leakage_power () \{"
            if {$when ne ""} {
                lappend out "      when : \"$when\";"
            }
            lappend out \
                "      value : [number $value];" \
                "      related_pg_pin : \"VDD\";" \
                "    \}"
        }
    } else {
        lappend out "    cell_leakage_power : 0;"
    }

    # write input pins
    foreach input [dict get $data inputs] {
        if {![dict exists $data capacitance $input]} {
            fail "$cell: input $input has no capacitance"
        }
        set rise [dict get $data capacitance $input rise]
        set fall [dict get $data capacitance $input fall]
        foreach {edge value} [list rise $rise fall $fall] {
            if {![string is double -strict $value] || $value <= 0} {
                fail "$cell: input $input has a $edge capacitance of '$value' pF, not a number above zero"
            }
        }
        lappend out \
            "    pin ($input) \{" \
            "      direction : input;" \
            "      related_power_pin : \"VDD\";" \
            "      related_ground_pin : \"VSS\";" \
            "      capacitance : [number [expr {($rise + $fall) / 2.0}]];" \
            "      rise_capacitance : [number $rise];" \
            "      fall_capacitance : [number $fall];" \
            "      max_transition : [number [lindex $slews end]];" \
            "    \}"
    }

    # write output pins with their arcs
    foreach {output function} [dict get $data outputs] {
        lappend out \
            "    pin ($output) \{" \
            "      direction : output;" \
            "      function : \"$function\";" \
            "      related_power_pin : \"VDD\";" \
            "      related_ground_pin : \"VSS\";"
        if {$kind eq "logic"} {
            lappend out "      max_capacitance : [number [lindex $loads end]];"
        }
        foreach arc [dict get [dict merge {arcs {}} $data] arcs] {
            if {[dict get $arc output] ne $output} {
                continue
            }
            lappend out \
                "      timing () \{" \
                "        related_pin : \"[dict get $arc input]\";" \
                "        timing_sense : [dict get $arc sense];" \
                "        timing_type : combinational;"
            lappend out [table cell_rise delay_template$suffix $slews $loads [dict get $arc delay rise] "        "]
            lappend out [table rise_transition delay_template$suffix $slews $loads [dict get $arc slew rise] "        "]
            lappend out [table cell_fall delay_template$suffix $slews $loads [dict get $arc delay fall] "        "]
            lappend out [table fall_transition delay_template$suffix $slews $loads [dict get $arc slew fall] "        "]
            lappend out "      \}"
            lappend out \
                "      internal_power () \{" \
                "        related_pin : \"[dict get $arc input]\";" \
                "        related_pg_pin : \"VDD\";"
            lappend out [table rise_power energy_template$suffix $slews $loads [dict get $arc energy rise] "        "]
            lappend out [table fall_power energy_template$suffix $slews $loads [dict get $arc energy fall] "        "]
            lappend out "      \}"
        }
        lappend out "    \}"
    }
    lappend out "  \}"
    return [join $out \n]
}

proc liberty::text {corner library slews loads areas} {
    set condition [ngs::corner $corner]
    set vdd [dict get $condition vdd]
    set temp [dict get $condition temp]
    set name rowbase_$corner
    set out {}
    lappend out "/* $name: generated by char/char.tcl from ngspice runs on the netlists of signoff extract; do not edit */"
    lappend out "library ($name) \{"

    # write units, defaults and thresholds
    lappend out \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1, pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0.002; /* below the kit's 0.006, which is harmless because the library has no inout pins */" \
        "  default_input_pin_cap : 0.002; /* below the kit's 0.006, which is harmless because every input pin has its own measured capacitance */" \
        "  default_output_pin_cap : 0;" \
        "  default_max_transition : [number [lindex $slews end]];"
    foreach edge {rise fall} {
        lappend out \
            "  input_threshold_pct_$edge : 50;" \
            "  output_threshold_pct_$edge : 50;" \
            "  slew_lower_threshold_pct_$edge : 20;" \
            "  slew_upper_threshold_pct_$edge : 80;"
    }
    lappend out \
        "  slew_derate_from_library : 1;" \
        "  nom_process : 1;" \
        "  nom_temperature : $temp;" \
        "  nom_voltage : $vdd;"

    # write the corner and the table templates
    lappend out \
        "  operating_conditions ($corner) \{" \
        "    process : 1;" \
        "    temperature : $temp;" \
        "    voltage : $vdd;" \
        "  \}" \
        "  default_operating_conditions : $corner;" \
        "  voltage_map (VDD, $vdd);" \
        "  voltage_map (VSS, 0);"

    # write the cells, each table with its cell's own load index
    set grids [dict create "" $loads]
    set cells {}
    dict for {cell data} $library {
        if {![dict exists $areas $cell]} {
            fail "$cell is not in the LEF, so its area is unknown"
        }
        set cell_loads [expr {[dict exists $data loads] ? [dict get $data loads] : $loads}]
        set suffix [template_suffix $slews $cell_loads $loads]
        if {![dict exists $grids $suffix]} {
            dict set grids $suffix $cell_loads
        }
        lappend cells [cell_text $cell $data [dict get $areas $cell] $slews $cell_loads $suffix]
    }

    # write one template pair for each table size, ahead of the cells
    dict for {suffix grid_loads} $grids {
        foreach {group template variable_1} {lu_table_template delay_template input_net_transition
                power_lut_template energy_template input_transition_time} {
            lappend out \
                "  $group ($template$suffix) \{" \
                "    variable_1 : $variable_1;" \
                "    variable_2 : total_output_net_capacitance;" \
                "    index_1 (\"[list_text $slews]\");" \
                "    index_2 (\"[list_text $grid_loads]\");" \
                "  \}"
        }
    }
    lappend out {*}$cells
    lappend out "\}"
    return "[join $out \n]\n"
}

proc liberty::write {path corner library slews loads lef} {
    set text [text $corner $library $slews $loads [areas $lef]]
    file mkdir [file dirname $path]
    set handle [open $path.tmp w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.tmp $path
}
