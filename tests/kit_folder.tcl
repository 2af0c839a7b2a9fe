# stand-in kit folders for tests of the kit's layer table

# Make folder/ihp-sg13g2 with layer_file as the kit's sg13g2.lyp and give
# folder, for use as PDK_ROOT. An empty layer_file leaves the table out.
# With copy_map set, the kit's own sg13g2.map is copied in beside it.
proc kit_folder {folder layer_file {copy_map 0}} {
    set tech [file join $folder ihp-sg13g2 libs.tech klayout tech]
    file delete -force $folder
    file mkdir $tech
    if {$layer_file ne ""} {
        file copy $layer_file [file join $tech sg13g2.lyp]
    }
    if {$copy_map} {
        file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.map] $tech
    }
    return $folder
}

# give the path of the layer table in a kit folder
proc kit_layer_file {folder} {
    return [file join $folder ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
}

# run body in the caller with PDK_ROOT set to value, or unset for the word
# unset, and put PDK_ROOT back afterwards
proc with_pdk_root {value body} {
    set saved [array get ::env PDK_ROOT]
    if {$value eq "unset"} {
        unset -nocomplain ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $value
    }
    try {
        uplevel 1 $body
    } finally {
        unset -nocomplain ::env(PDK_ROOT)
        array set ::env $saved
    }
}
