# test input of tests/block_unreachable.test, added to lef/rowbase.lef: rb_inv_1 with a Metal2 obstruction over its A pin, so that pin access finds no Via1 onto A
MACRO rb_test_blocked
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rb_test_blocked 0 0 ;
  SIZE 1.440 BY 3.150 ;
  SYMMETRY X Y ;
  SITE rb_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.241800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 0.905 1.305 2.455 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.632400 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.330 0.345 2.720 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.020 1.440 3.280 ;
        RECT 0.685 1.920 0.845 3.020 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 0.130 0.845 0.890 ;
        RECT 0.000 -0.130 1.440 0.130 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.900 0.300 1.440 2.850 ;
  END
END rb_test_blocked
