# dm_cascode_p_2x8_vb1s4_id_r1_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_cascode_p_2x8_vb1s4_id_r1_d2
  CLASS BLOCK ;
  FOREIGN dm_cascode_p_2x8_vb1s4_id_r1_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 145.360 BY 12.420 ;
  PIN IIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 143.380 6.760 143.660 7.040 ;
    END
  END IIN
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 143.380 7.220 143.660 7.500 ;
    END
  END IB
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 143.380 7.680 143.660 7.960 ;
    END
  END OUT1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 143.380 8.140 143.660 8.420 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 143.380 10.900 143.660 11.180 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 145.360 12.420 ;
      LAYER met1 ;
        RECT 0.000 0.000 145.360 12.420 ;
      LAYER via ;
        RECT 0.000 0.000 145.360 12.420 ;
      LAYER met2 ;
        RECT 1.380 6.760 143.380 7.040 ;
        RECT 1.380 7.220 143.380 7.500 ;
        RECT 1.380 7.680 143.380 7.960 ;
        RECT 1.380 8.140 143.380 8.420 ;
        RECT 1.380 8.600 143.060 8.880 ;
        RECT 1.380 9.060 143.060 9.340 ;
        RECT 1.380 9.520 143.060 9.800 ;
        RECT 1.380 9.980 143.060 10.260 ;
        RECT 1.380 10.440 143.060 10.720 ;
        RECT 0.500 10.900 143.380 11.180 ;
        RECT 143.660 10.900 144.860 11.180 ;
  END
END dm_cascode_p_2x8_vb1s4_id_r1_d2

END LIBRARY
