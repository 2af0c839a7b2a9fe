# test input of rowbase's pin-access check: a pin drawn on GatPoly alone, which no Via1 can reach; the site is lef/rowbase.lef's
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE rb_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.15 ;
END rb_site

MACRO rb_test_poly
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rb_test_poly 0 0 ;
  SIZE 0.960 BY 3.150 ;
  SYMMETRY X Y ;
  SITE rb_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.200 1.300 0.400 1.600 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.020 0.960 3.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 0.960 0.130 ;
    END
  END VSS
END rb_test_poly

END LIBRARY
