# dm_cascode_n_2x8_vb1s4_id_r1_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_cascode_n_2x8_vb1s4_id_r1_d1
  CLASS BLOCK ;
  FOREIGN dm_cascode_n_2x8_vb1s4_id_r1_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 136.160 BY 13.340 ;
  PIN IIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 133.720 7.220 134.000 7.500 ;
    END
  END IIN
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 133.720 7.680 134.000 7.960 ;
    END
  END IB
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 133.720 8.140 134.000 8.420 ;
    END
  END OUT1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 133.720 8.600 134.000 8.880 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 133.720 11.360 134.000 11.640 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 136.160 13.340 ;
      LAYER met1 ;
        RECT 0.000 0.000 136.160 13.340 ;
      LAYER via ;
        RECT 0.000 0.000 136.160 13.340 ;
      LAYER met2 ;
        RECT 1.840 7.220 133.720 7.500 ;
        RECT 1.840 7.680 133.720 7.960 ;
        RECT 1.840 8.140 133.720 8.420 ;
        RECT 1.840 8.600 133.720 8.880 ;
        RECT 1.840 9.060 133.400 9.340 ;
        RECT 1.840 9.520 133.400 9.800 ;
        RECT 1.840 9.980 133.400 10.260 ;
        RECT 1.840 10.440 133.400 10.720 ;
        RECT 1.840 10.900 133.400 11.180 ;
        RECT 0.960 11.360 133.720 11.640 ;
        RECT 134.000 11.360 135.200 11.640 ;
  END
END dm_cascode_n_2x8_vb1s4_id_r1_d1

END LIBRARY
