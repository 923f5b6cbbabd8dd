# dm_cascode_p_2x2_vb1s4_id_r1_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_cascode_p_2x2_vb1s4_id_r1_d1
  CLASS BLOCK ;
  FOREIGN dm_cascode_p_2x2_vb1s4_id_r1_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 74.520 BY 12.420 ;
  PIN IIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 72.540 6.760 72.820 7.040 ;
    END
  END IIN
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 72.540 7.220 72.820 7.500 ;
    END
  END IB
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 72.540 7.680 72.820 7.960 ;
    END
  END OUT1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 72.540 8.140 72.820 8.420 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 72.540 10.900 72.820 11.180 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 74.520 12.420 ;
      LAYER met1 ;
        RECT 0.000 0.000 74.520 12.420 ;
      LAYER via ;
        RECT 0.000 0.000 74.520 12.420 ;
      LAYER met2 ;
        RECT 1.380 6.760 72.540 7.040 ;
        RECT 1.380 7.220 72.540 7.500 ;
        RECT 1.380 7.680 72.540 7.960 ;
        RECT 1.380 8.140 72.540 8.420 ;
        RECT 1.380 8.600 72.220 8.880 ;
        RECT 1.380 9.060 72.220 9.340 ;
        RECT 1.380 9.520 72.220 9.800 ;
        RECT 1.380 9.980 72.220 10.260 ;
        RECT 1.380 10.440 72.220 10.720 ;
        RECT 0.500 10.900 72.540 11.180 ;
        RECT 72.820 10.900 74.020 11.180 ;
  END
END dm_cascode_p_2x2_vb1s4_id_r1_d1

END LIBRARY
