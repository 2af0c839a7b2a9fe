# test input of tests/block_unreachable.test, added to lef/rowbase.lef: rb_nand2_1 with its A and B pins cut to 0.21 um squares 0.18 um apart, one above the other, so that each pin has access points of its own but no pattern holds both
MACRO rb_test_pair
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rb_test_pair 0 0 ;
  SIZE 1.920 BY 3.150 ;
  SYMMETRY X Y ;
  SITE rb_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.241800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.000 0.345 1.210 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.241800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.390 0.345 1.600 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.677200 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.075 1.780 1.305 2.720 ;
        RECT 0.565 0.540 0.725 0.930 ;
        RECT 1.095 0.540 1.305 1.780 ;
        RECT 0.565 0.330 1.305 0.540 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.020 1.920 3.280 ;
        RECT 0.565 1.920 0.725 3.020 ;
        RECT 1.585 2.260 1.745 3.020 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.585 0.130 1.745 0.550 ;
        RECT 0.000 -0.130 1.920 0.130 ;
    END
  END VSS
END rb_test_pair
