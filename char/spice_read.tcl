# SPICE netlist reader

namespace eval spiceread {
    variable models {sg13_lv_nmos n sg13_lv_pmos p}
    variable diode_models {dantenna dpantenna}

    # parameters that a device or a diode may carry
    # A multiplier is taken only at 1, because the sizes are read without it.
    variable device_keys {w l ad as pd ps pre_layout}
    variable diode_keys {w l}
    variable multipliers {m ng}
}

proc spiceread::fail {message} {
    return -code error "spice_read: $message"
}

# read a SPICE number with its scale suffix
proc spiceread::number {text where} {
    set scales {meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[kmunpf])?$} $text -> number suffix]} {
        fail "$where: '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# read the parameters of a device line
# A parameter that is not among keys fails, and so does a multiplier other than 1.
proc spiceread::parameters {words keys name where} {
    variable multipliers
    set parameters {}
    foreach word $words {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            fail "$where: '$word' is not a parameter"
        }
        set key [string tolower $key]
        if {$key in $multipliers} {
            if {[number $value $where] != 1} {
                fail "$where: $name has $key=$value, and this reader takes no multiplier"
            }
            continue
        }
        if {$key ni $keys} {
            fail "$where: $name has the parameter $key, which this reader does not take"
        }
        dict set parameters $key $value
    }
    return $parameters
}

# read one cell of an extracted netlist
# It returns the cell's ports, its devices and diodes (um and um2) and its
# couplings (fF). Any line of the cell that is none of these fails.
proc spiceread::read_netlist {path cell} {
    variable models
    variable diode_models
    variable device_keys
    variable diode_keys
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set continued [lsearch -regexp $lines {^\s*\+}]
    if {$continued >= 0} {
        fail "$path line [expr {$continued + 1}]: a line continued with + is not read"
    }

    set found 0
    set closed 0
    set ports {}
    set devices {}
    set diodes {}
    set couplings {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set where "$path line $number"
        set words [regexp -all -inline {\S+} $line]
        set kind [string tolower [lindex $words 0]]
        if {$kind eq "" || [string index $kind 0] eq "*"} {
            continue
        }
        if {$kind eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$kind eq ".ends"} {
            if {$inside} {
                set closed 1
            }
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }

        # read a device or a diode with its sizes, or a coupling
        switch -glob -- $kind {
            x* {
                if {[lindex $words 3] in $diode_models} {
                    lassign $words name anode cathode model
                    set diode [dict create name $name anode $anode cathode $cathode model $model]
                    foreach {key value} [parameters [lrange $words 4 end] $diode_keys $name $where] {
                        dict set diode $key [expr {[number $value $where] * 1e6}]
                    }
                    foreach key {w l} {
                        if {![dict exists $diode $key]} {
                            fail "$where: diode $name has no $key"
                        }
                    }
                    lappend diodes $diode
                    continue
                }
                lassign $words name drain gate source body model
                if {![dict exists $models $model]} {
                    fail "$where: device model '$model' is not one this reader knows"
                }
                set parameters [parameters [lrange $words 6 end] $device_keys $name $where]
                set device [dict create name $name drain $drain gate $gate source $source type [dict get $models $model]]
                foreach {key scale} {w 1e6 l 1e6 ad 1e12 as 1e12} {
                    if {![dict exists $parameters $key]} {
                        fail "$where: device $name has no $key"
                    }
                    dict set device $key [expr {[number [dict get $parameters $key] $where] * $scale}]
                }
                lappend devices $device
            }
            c* {
                if {[llength $words] != 4} {
                    fail "$where: a coupling needs two nodes and a value"
                }
                lassign $words - first second value
                lappend couplings [list $first $second [expr {[number $value $where] * 1e15}]]
            }
            r* {
                # Magic ties each floating net to ground through 1e15 ohm, which carries nothing
                if {[llength $words] != 4 || [lindex $words 2] ne "0" || [number [lindex $words 3] $where] < 1e12} {
                    fail "$where: '[lindex $words 0]' is neither a device nor a coupling"
                }
            }
            default {
                fail "$where: '[lindex $words 0]' is neither a device nor a coupling"
            }
        }
    }

    # check the subcircuit as a whole
    if {!$found} {
        fail "$path has no subcircuit $cell"
    }
    if {!$closed} {
        fail "$path: subcircuit $cell has no .ends"
    }
    foreach supply {VDD VSS} {
        if {$supply ni $ports} {
            fail "$path: $cell has no $supply port"
        }
    }
    if {[llength $devices] + [llength $diodes] == 0} {
        fail "$path: $cell has no devices"
    }
    return [dict create ports $ports devices $devices diodes $diodes couplings $couplings]
}

# sum the extracted capacitance on a node, or between two nodes (fF)
proc spiceread::wiring {netlist node {other ""}} {
    set total 0.0
    foreach coupling [dict get $netlist couplings] {
        lassign $coupling first second value
        if {$first ne $second && $node in [list $first $second] && ($other eq "" || $other in [list $first $second])} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# sum the drain and source area on a node (um2)
proc spiceread::diffusion {netlist node} {
    set total 0.0
    foreach device [dict get $netlist devices] {
        foreach {terminal area} {drain ad source as} {
            if {[dict get $device $terminal] eq $node} {
                set total [expr {$total + [dict get $device $area]}]
            }
        }
    }
    return $total
}

# sum the gate area on a pin (um2)
proc spiceread::gate_area {netlist pin} {
    set total 0.0
    foreach device [dict get $netlist devices] {
        if {[dict get $device gate] eq $pin} {
            set total [expr {$total + [dict get $device w] * [dict get $device l]}]
        }
    }
    return $total
}

# sum the gate area of the devices between the rails (um2)
# These are the devices whose gate is on one rail and whose drain and source
# are both on the other, which makes them capacitors.
proc spiceread::rail_gate_area {netlist} {
    set total 0.0
    foreach device [dict get $netlist devices] {
        set gate [dict get $device gate]
        set other [expr {$gate eq "VDD" ? "VSS" : "VDD"}]
        if {$gate in {VDD VSS} && [dict get $device drain] eq $other && [dict get $device source] eq $other} {
            set total [expr {$total + [dict get $device w] * [dict get $device l]}]
        }
    }
    return $total
}

# list every path of devices from a node to a rail
# A path visits no node twice.
proc spiceread::paths {devices node rail visited} {
    if {$node eq $rail} {
        return [list {}]
    }
    set found {}
    foreach device $devices {
        foreach {from to} {drain source source drain} {
            set next [dict get $device $to]
            if {[dict get $device $from] ne $node || $next in $visited} {
                continue
            }
            foreach rest [paths $devices $next $rail [concat $visited [list $next]]] {
                lappend found [concat [list $device] $rest]
            }
        }
    }
    return $found
}
