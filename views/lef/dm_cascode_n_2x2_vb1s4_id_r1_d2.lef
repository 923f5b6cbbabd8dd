# dm_cascode_n_2x2_vb1s4_id_r1_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_cascode_n_2x2_vb1s4_id_r1_d2
  CLASS BLOCK ;
  FOREIGN dm_cascode_n_2x2_vb1s4_id_r1_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 85.560 BY 13.340 ;
  PIN IIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 83.120 7.220 83.400 7.500 ;
    END
  END IIN
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 83.120 7.680 83.400 7.960 ;
    END
  END IB
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 83.120 8.140 83.400 8.420 ;
    END
  END OUT1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 83.120 8.600 83.400 8.880 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 83.120 11.360 83.400 11.640 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 85.560 13.340 ;
      LAYER met1 ;
        RECT 0.000 0.000 85.560 13.340 ;
      LAYER via ;
        RECT 0.000 0.000 85.560 13.340 ;
      LAYER met2 ;
        RECT 1.840 7.220 83.120 7.500 ;
        RECT 1.840 7.680 83.120 7.960 ;
        RECT 1.840 8.140 83.120 8.420 ;
        RECT 1.840 8.600 83.120 8.880 ;
        RECT 1.840 9.060 82.800 9.340 ;
        RECT 1.840 9.520 82.800 9.800 ;
        RECT 1.840 9.980 82.800 10.260 ;
        RECT 1.840 10.440 82.800 10.720 ;
        RECT 1.840 10.900 82.800 11.180 ;
        RECT 0.960 11.360 83.120 11.640 ;
        RECT 83.400 11.360 84.600 11.640 ;
  END
END dm_cascode_n_2x2_vb1s4_id_r1_d2

END LIBRARY
