# Test input of rowbase's GDS merge: a tech and two cells in the kit's layer names
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  WIDTH 0.16 ;
END Metal1

LAYER Via1
  TYPE CUT ;
END Via1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 ;
  WIDTH 0.20 ;
END Metal2

VIA Via1_YY DEFAULT
  LAYER Metal1 ;
    RECT -0.095 -0.145 0.095 0.145 ;
  LAYER Via1 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal2 ;
    RECT -0.100 -0.145 0.100 0.145 ;
END Via1_YY

SITE tiny_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.15 ;
END tiny_site

MACRO tiny_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 3.150 ;
  SYMMETRY X Y ;
  SITE tiny_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 0.905 1.305 2.455 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.330 0.345 2.720 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.500 1.000 0.900 2.000 ;
  END
END tiny_inv

MACRO tiny_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY 3.150 ;
  SYMMETRY X Y ;
  SITE tiny_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 0.905 1.785 2.455 ;
    END
  END A
END tiny_buf

END LIBRARY
