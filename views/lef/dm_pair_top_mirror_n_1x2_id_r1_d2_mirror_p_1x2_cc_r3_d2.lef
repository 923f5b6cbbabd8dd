# dm_pair_top_mirror_n_1x2_id_r1_d2_mirror_p_1x2_cc_r3_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_pair_top_mirror_n_1x2_id_r1_d2_mirror_p_1x2_cc_r3_d2
  CLASS BLOCK ;
  FOREIGN dm_pair_top_mirror_n_1x2_id_r1_d2_mirror_p_1x2_cc_r3_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 40.020 BY 34.960 ;
  PIN A_D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 37.580 7.220 37.860 7.500 ;
    END
  END A_D0
  PIN A_D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 37.580 7.680 37.860 7.960 ;
    END
  END A_D1
  PIN A_S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 37.580 8.140 37.860 8.420 ;
    END
  END A_S
  PIN A_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 37.580 8.600 37.860 8.880 ;
    END
  END A_B
  PIN B_D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.840 32.060 29.120 32.340 ;
    END
  END B_D0
  PIN B_D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.840 32.520 29.120 32.800 ;
    END
  END B_D1
  PIN B_S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.840 32.980 29.120 33.260 ;
    END
  END B_S
  PIN B_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.840 33.440 29.120 33.720 ;
    END
  END B_B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 40.020 34.960 ;
      LAYER met1 ;
        RECT 0.000 0.000 40.020 34.960 ;
      LAYER via ;
        RECT 0.000 0.000 40.020 34.960 ;
      LAYER met2 ;
        RECT 1.840 7.220 37.580 7.500 ;
        RECT 1.840 7.680 37.580 7.960 ;
        RECT 1.840 8.140 37.580 8.420 ;
        RECT 0.960 8.600 37.580 8.880 ;
        RECT 37.860 8.600 39.060 8.880 ;
        RECT 1.190 17.340 29.120 17.620 ;
        RECT 1.650 17.800 29.120 18.080 ;
        RECT 2.110 18.260 29.120 18.540 ;
        RECT 0.500 18.720 30.320 19.000 ;
        RECT 1.190 24.700 29.120 24.980 ;
        RECT 1.650 25.160 29.120 25.440 ;
        RECT 2.110 25.620 29.120 25.900 ;
        RECT 0.500 26.080 30.320 26.360 ;
        RECT 1.190 32.060 28.840 32.340 ;
        RECT 1.650 32.520 28.840 32.800 ;
        RECT 2.110 32.980 28.840 33.260 ;
        RECT 0.500 33.440 28.840 33.720 ;
        RECT 29.120 33.440 30.320 33.720 ;
  END
END dm_pair_top_mirror_n_1x2_id_r1_d2_mirror_p_1x2_cc_r3_d2

END LIBRARY
