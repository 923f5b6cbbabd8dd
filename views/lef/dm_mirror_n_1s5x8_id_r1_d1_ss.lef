# dm_mirror_n_1s5x8_id_r1_d1_ss: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_mirror_n_1s5x8_id_r1_d1_ss
  CLASS BLOCK ;
  FOREIGN dm_mirror_n_1s5x8_id_r1_d1_ss 0 0 ;
  ORIGIN 0 0 ;
  SIZE 80.500 BY 12.880 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 78.060 7.220 78.340 7.500 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 78.060 7.680 78.340 7.960 ;
    END
  END D1
  PIN S0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 78.060 8.140 78.340 8.420 ;
    END
  END S0
  PIN S1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 78.060 8.600 78.340 8.880 ;
    END
  END S1
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 78.060 10.900 78.340 11.180 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 80.500 12.880 ;
      LAYER met1 ;
        RECT 0.000 0.000 80.500 12.880 ;
      LAYER via ;
        RECT 0.000 0.000 80.500 12.880 ;
      LAYER met2 ;
        RECT 1.840 7.220 78.060 7.500 ;
        RECT 1.840 7.680 78.060 7.960 ;
        RECT 1.840 8.140 78.060 8.420 ;
        RECT 1.840 8.600 78.060 8.880 ;
        RECT 1.840 9.060 77.740 9.340 ;
        RECT 1.840 9.520 77.740 9.800 ;
        RECT 1.840 9.980 77.740 10.260 ;
        RECT 1.840 10.440 77.740 10.720 ;
        RECT 0.960 10.900 78.060 11.180 ;
        RECT 78.340 10.900 79.540 11.180 ;
  END
END dm_mirror_n_1s5x8_id_r1_d1_ss

END LIBRARY
