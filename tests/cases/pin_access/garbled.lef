# test input of rowbase's pin-access check: a LEF cut off inside a pin
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE rb_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.15 ;
END rb_site

MACRO rb_test_two
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rb_test_two 0 0 ;
  SIZE 0.960 BY 3.150 ;
  SYMMETRY X Y ;
  SITE rb_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.325 0.345 2.035 ;
        RECT 0.135 1.325 BY
