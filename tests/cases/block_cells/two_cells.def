# two_cells: a test case of tests/block_cells.test
VERSION 5.8 ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 3 ;
    - tap_0 rb_tap + FIXED ( 0 0 ) N ;
    - u1 rb_inv_1 + PLACED ( 1440 0 ) N ;
    - u2 rb_inv_1 + PLACED ( 2880 0 ) N ;
END COMPONENTS
END DESIGN
