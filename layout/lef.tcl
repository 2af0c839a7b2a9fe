# rowbase abstracts from Magic

set cells [split $env(RB_CELLS)]
file mkdir build/lef/cells
cd build/mag
foreach cell $cells {
    load $cell -silent
    lef write ../lef/cells/$cell.lef
    puts "rowbase: wrote build/lef/cells/$cell.lef"
}
quit -noprompt
