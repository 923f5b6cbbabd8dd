# dm_mirror_p_2x8_id_r1_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_mirror_p_2x8_id_r1_d2
  CLASS BLOCK ;
  FOREIGN dm_mirror_p_2x8_id_r1_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 74.520 BY 9.660 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 72.540 6.760 72.820 7.040 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 72.540 7.220 72.820 7.500 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 72.540 7.680 72.820 7.960 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 72.540 8.140 72.820 8.420 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 74.520 9.660 ;
      LAYER met1 ;
        RECT 0.000 0.000 74.520 9.660 ;
      LAYER via ;
        RECT 0.000 0.000 74.520 9.660 ;
      LAYER met2 ;
        RECT 1.380 6.760 72.540 7.040 ;
        RECT 1.380 7.220 72.540 7.500 ;
        RECT 1.380 7.680 72.540 7.960 ;
        RECT 0.500 8.140 72.540 8.420 ;
        RECT 72.820 8.140 74.020 8.420 ;
  END
END dm_mirror_p_2x8_id_r1_d2

END LIBRARY
