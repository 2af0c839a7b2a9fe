# rowbase LEF post-pass

namespace eval lefpost {
    variable grid 0.005
    variable classes {
        rb_tap      {CORE WELLTAP}
        rb_fill_*   {CORE SPACER}
        rb_tiehi    {CORE TIEHIGH}
        rb_tielo    {CORE TIELOW}
        rb_antenna  {CORE ANTENNACELL}
        rb_decap_*  {CORE SPACER}
        *           CORE
    }
}

proc lefpost::fail {message} {
    return -code error "lef_post: $message"
}

proc lefpost::read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# site name, width and height from the site LEF
proc lefpost::parse_site {text} {
    if {![regexp {(?n)^\s*SITE\s+(\S+)\s*$} $text -> name]
            || ![regexp "SITE\\s+$name\\M.*?\\mEND\\s+$name\\M" $text block]} {
        fail "no SITE block in the site LEF"
    }
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $block -> width height]} {
        fail "site $name has no SIZE"
    }
    if {![positive $width] || ![positive $height]} {
        fail "site $name has no readable SIZE"
    }
    return [list name $name width $width height $height text $block]
}

proc lefpost::class_of {cell} {
    variable classes
    foreach {pattern class} $classes {
        if {[string match $pattern $cell]} {
            return $class
        }
    }
}

# true for a plain finite number (string is double also takes Inf and NaN)
proc lefpost::finite {value} {
    return [expr {[string is double -strict $value] && [regexp {^[0-9.eE+-]+$} $value]}]
}

proc lefpost::positive {value} {
    return [expr {[finite $value] && $value > 0}]
}

# true when value is a whole number of steps
proc lefpost::multiple_of {value step} {
    set count [expr {$value / $step}]
    return [expr {abs($count - round($count)) < 1e-6}]
}

# parse one macro of Magic's LEF into a dict
proc lefpost::parse_macro {text source} {
    set starts [regexp -all -inline {(?n)^\s*MACRO\s+\S+} $text]
    if {[llength $starts] != 1} {
        fail "$source: expected one MACRO, found [llength $starts]"
    }
    regexp {(?n)^\s*MACRO\s+(\S+)} $text -> name
    if {![regexp "(?n)^\\s*END\\s+$name\\s*$" $text]} {
        fail "$source: MACRO $name has no END"
    }
    if {![regexp {(?n)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]
            || ![finite $width] || ![finite $height]} {
        fail "$source: MACRO $name has no readable SIZE"
    }

    # pins, with their body lines
    set pins {}
    set lines [split $text "\n"]
    set pin ""
    set body {}
    set obs {}
    set in_obs 0
    foreach line $lines {
        set word [lindex [string trim $line] 0]
        if {$pin eq "" && !$in_obs} {
            if {$word eq "PIN"} {
                set pin [lindex [string trim $line] 1]
                set body {}
            } elseif {$word eq "OBS"} {
                set in_obs 1
            }
            continue
        }
        if {$in_obs} {
            if {$word eq "END" && [llength [string trim $line]] == 1} {
                set in_obs 0
            } else {
                lappend obs [string trim $line]
            }
            continue
        }
        if {$word eq "END" && [lindex [string trim $line] 1] eq $pin} {
            lappend pins $pin $body
            set pin ""
            continue
        }
        lappend body [string trim $line]
    }
    if {$pin ne "" || $in_obs} {
        fail "$source: MACRO $name ends inside a PIN or OBS"
    }
    if {[llength $pins] == 0} {
        fail "$source: MACRO $name has no PIN"
    }
    return [list name $name width $width height $height pins $pins obs $obs]
}

# keep only Metal shapes of a pin or OBS body, and the attributes that apply
proc lefpost::metal_only {body} {
    set kept {}
    set layer ""
    foreach line $body {
        set word [lindex $line 0]
        switch -- $word {
            LAYER {
                set layer [lindex $line 1]
                if {[string match Metal* $layer]} {
                    lappend kept "LAYER $layer ;"
                }
            }
            RECT - POLYGON {
                if {[string match Metal* $layer]} {
                    lappend kept $line
                }
            }
            default {
                lappend kept $line
            }
        }
    }
    return $kept
}

proc lefpost::format_pin {pin body class} {
    set direction INOUT
    set use SIGNAL
    set gate ""
    set diff ""
    set shapes {}
    set in_port 0
    foreach line [metal_only $body] {
        set word [lindex $line 0]
        switch -- $word {
            DIRECTION { set direction [string trimright [lindex $line 1] " ;"] }
            USE { set use [string trimright [lindex $line 1] " ;"] }
            ANTENNAGATEAREA { set gate [lindex $line 1] }
            ANTENNADIFFAREA { set diff [lindex $line 1] }
            PORT { set in_port 1 }
            END { set in_port 0 }
            LAYER - RECT - POLYGON {
                if {$in_port} {
                    lappend shapes $line
                }
            }
        }
    }
    if {[llength $shapes] == 0} {
        fail "pin $pin has no Metal shape"
    }

    set out {}
    lappend out "  PIN $pin" "    DIRECTION $direction ;" "    USE $use ;"
    if {$use in {POWER GROUND}} {
        lappend out "    SHAPE ABUTMENT ;"
    } else {
        # an antenna cell's input is a diode, with diffusion area only
        if {$direction eq "INPUT" && $gate eq "" && !($class eq "CORE ANTENNACELL" && $diff ne "")} {
            fail "input pin $pin has no ANTENNAGATEAREA"
        }
        if {$direction eq "OUTPUT" && $diff eq ""} {
            fail "output pin $pin has no ANTENNADIFFAREA"
        }
        if {$gate ne ""} {
            lappend out "    ANTENNAMODEL OXIDE1 ;" "      ANTENNAGATEAREA $gate LAYER Metal1 ;"
        }
        if {$diff ne ""} {
            lappend out "    ANTENNADIFFAREA $diff LAYER Metal1 ;"
        }
    }
    lappend out "    PORT"
    foreach line $shapes {
        if {[lindex $line 0] eq "LAYER"} {
            lappend out "      $line"
        } else {
            lappend out "        $line"
        }
    }
    lappend out "    END" "  END $pin"
    return [join $out "\n"]
}

# one macro in the library's form
proc lefpost::format_macro {macro site} {
    variable grid
    set name [dict get $macro name]
    set width [dict get $macro width]
    set height [dict get $macro height]
    set site_width [dict get $site width]
    set site_height [dict get $site height]

    if {$width <= 0 || $height <= 0} {
        fail "$name: size $width x $height, a width and height above zero are needed"
    }
    if {![multiple_of $width $grid] || ![multiple_of $height $grid]} {
        fail "$name: size $width x $height is off the $grid um grid"
    }
    if {abs($height - $site_height) > 1e-6} {
        fail "$name: height $height is not the site height $site_height"
    }
    if {![multiple_of $width $site_width]} {
        fail "$name: width $width is not a whole number of $site_width um sites"
    }

    set class [class_of $name]
    set out {}
    lappend out "MACRO $name" "  CLASS $class ;" "  ORIGIN 0 0 ;" "  FOREIGN $name 0 0 ;"
    lappend out [format "  SIZE %.3f BY %.3f ;" $width $height]
    lappend out "  SYMMETRY X Y ;" "  SITE [dict get $site name] ;"
    foreach {pin body} [dict get $macro pins] {
        lappend out [format_pin $pin $body $class]
    }
    set obs [metal_only [dict get $macro obs]]
    if {[llength [lsearch -all -inline -regexp $obs {^(RECT|POLYGON)}]] > 0} {
        lappend out "  OBS"
        foreach line $obs {
            if {[lindex $line 0] eq "LAYER"} {
                lappend out "    $line"
            } else {
                lappend out "      $line"
            }
        }
        lappend out "  END"
    }
    lappend out "END $name"
    return [join $out "\n"]
}

proc lefpost::build {site_path cell_paths} {
    set site [parse_site [read_file $site_path]]
    if {[llength $cell_paths] == 0} {
        fail "no cell LEF given"
    }
    set out {}
    lappend out "# rowbase LEF, generated by layout/lef_post.tcl from Magic's lef write; do not edit"
    lappend out "VERSION 5.8 ;" "BUSBITCHARS \"\[\]\" ;" "DIVIDERCHAR \"/\" ;" ""
    lappend out [dict get $site text] ""
    foreach path [lsort $cell_paths] {
        set macro [parse_macro [read_file $path] $path]
        lappend out [format_macro $macro $site] ""
    }
    lappend out "END LIBRARY"
    return "[join $out \n]\n"
}

# command line: tclsh layout/lef_post.tcl SITE_LEF OUT_LEF CELL_LEF...
if {[info exists argv0] && [file tail $argv0] eq "lef_post.tcl"} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh layout/lef_post.tcl SITE_LEF OUT_LEF CELL_LEF..."
        exit 2
    }
    lassign $argv site_path out_path
    if {[catch {lefpost::build $site_path [lrange $argv 2 end]} text]} {
        puts stderr $text
        exit 1
    }
    file mkdir [file dirname $out_path]
    set handle [open $out_path w]
    puts -nonewline $handle $text
    close $handle
    puts "lef_post: wrote $out_path ([llength [lrange $argv 2 end]] cells)"
}
