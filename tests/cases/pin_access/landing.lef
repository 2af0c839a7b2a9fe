# test input of rowbase's pin-access check: a pin whose Metal1 covers one Via1 landing on a track crossing, with a stub under a second crossing that a landing overhangs, and a pin drawn on Metal2 alone; the site is lef/rowbase.lef's
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE rb_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.15 ;
END rb_site

MACRO rb_test_metal2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rb_test_metal2 0 0 ;
  SIZE 1.920 BY 3.150 ;
  SYMMETRY X Y ;
  SITE rb_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.135 1.325 0.345 2.035 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.020 1.920 3.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 1.920 0.130 ;
    END
  END VSS
END rb_test_metal2

MACRO rb_test_stub
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rb_test_stub 0 0 ;
  SIZE 1.920 BY 3.150 ;
  SYMMETRY X Y ;
  SITE rb_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 0.330 1.305 0.775 ;
        RECT 0.565 0.330 1.305 0.540 ;
        RECT 0.565 0.540 0.725 0.930 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.020 1.920 3.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 1.920 0.130 ;
    END
  END VSS
END rb_test_stub

END LIBRARY
