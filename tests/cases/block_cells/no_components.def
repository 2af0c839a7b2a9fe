# no_components: a test case of tests/block_cells.test
VERSION 5.8 ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
END DESIGN
