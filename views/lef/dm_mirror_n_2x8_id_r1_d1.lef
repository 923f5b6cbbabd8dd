# dm_mirror_n_2x8_id_r1_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_mirror_n_2x8_id_r1_d1
  CLASS BLOCK ;
  FOREIGN dm_mirror_n_2x8_id_r1_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 64.400 BY 9.660 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 62.420 7.220 62.700 7.500 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 62.420 7.680 62.700 7.960 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 62.420 8.140 62.700 8.420 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 62.420 6.760 62.700 7.040 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 64.400 9.660 ;
      LAYER met1 ;
        RECT 0.000 0.000 64.400 9.660 ;
      LAYER via ;
        RECT 0.000 0.000 64.400 9.660 ;
      LAYER met2 ;
        RECT 0.500 6.760 62.420 7.040 ;
        RECT 62.700 6.760 63.900 7.040 ;
        RECT 1.380 7.220 62.420 7.500 ;
        RECT 1.380 7.680 62.420 7.960 ;
        RECT 1.380 8.140 62.420 8.420 ;
  END
END dm_mirror_n_2x8_id_r1_d1

END LIBRARY
