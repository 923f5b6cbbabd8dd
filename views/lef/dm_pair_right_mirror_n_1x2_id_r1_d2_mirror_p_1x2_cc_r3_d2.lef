# dm_pair_right_mirror_n_1x2_id_r1_d2_mirror_p_1x2_cc_r3_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_pair_right_mirror_n_1x2_id_r1_d2_mirror_p_1x2_cc_r3_d2
  CLASS BLOCK ;
  FOREIGN dm_pair_right_mirror_n_1x2_id_r1_d2_mirror_p_1x2_cc_r3_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 70.840 BY 24.380 ;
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
        RECT 68.860 21.480 69.140 21.760 ;
    END
  END B_D0
  PIN B_D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 68.860 21.940 69.140 22.220 ;
    END
  END B_D1
  PIN B_S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 68.860 22.400 69.140 22.680 ;
    END
  END B_S
  PIN B_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 68.860 22.860 69.140 23.140 ;
    END
  END B_B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 70.840 24.380 ;
      LAYER met1 ;
        RECT 0.000 0.000 70.840 24.380 ;
      LAYER via ;
        RECT 0.000 0.000 70.840 24.380 ;
      LAYER met2 ;
        RECT 1.840 7.220 37.580 7.500 ;
        RECT 1.840 7.680 37.580 7.960 ;
        RECT 1.840 8.140 37.580 8.420 ;
        RECT 0.960 8.600 37.580 8.880 ;
        RECT 37.860 8.600 39.060 8.880 ;
        RECT 41.210 6.760 69.140 7.040 ;
        RECT 41.670 7.220 69.140 7.500 ;
        RECT 42.130 7.680 69.140 7.960 ;
        RECT 40.520 8.140 70.340 8.420 ;
        RECT 41.210 14.120 69.140 14.400 ;
        RECT 41.670 14.580 69.140 14.860 ;
        RECT 42.130 15.040 69.140 15.320 ;
        RECT 40.520 15.500 70.340 15.780 ;
        RECT 41.210 21.480 68.860 21.760 ;
        RECT 41.670 21.940 68.860 22.220 ;
        RECT 42.130 22.400 68.860 22.680 ;
        RECT 40.520 22.860 68.860 23.140 ;
        RECT 69.140 22.860 70.340 23.140 ;
  END
END dm_pair_right_mirror_n_1x2_id_r1_d2_mirror_p_1x2_cc_r3_d2

END LIBRARY
