# rowbase Magic start-up

# stop before any layout script runs without the kit's technology
if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]} {
    puts "rowbase: PDK_ROOT is not set to a folder that holds ihp-sg13g2"
    exit 1
}
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# fix the GDS seed so that a rebuild writes the same file
catch {random seed 1}
