# dm_pair_right_mirror_n_1x2_id_r1_d2_mirror_p_1x2_id_r1_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_pair_right_mirror_n_1x2_id_r1_d2_mirror_p_1x2_id_r1_d1
  CLASS BLOCK ;
  FOREIGN dm_pair_right_mirror_n_1x2_id_r1_d2_mirror_p_1x2_id_r1_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 69.000 BY 10.580 ;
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
        RECT 67.020 6.760 67.300 7.040 ;
    END
  END B_D0
  PIN B_D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 67.020 7.220 67.300 7.500 ;
    END
  END B_D1
  PIN B_S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 67.020 7.680 67.300 7.960 ;
    END
  END B_S
  PIN B_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 67.020 8.140 67.300 8.420 ;
    END
  END B_B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 69.000 10.580 ;
      LAYER met1 ;
        RECT 0.000 0.000 69.000 10.580 ;
      LAYER via ;
        RECT 0.000 0.000 69.000 10.580 ;
      LAYER met2 ;
        RECT 1.840 7.220 37.580 7.500 ;
        RECT 1.840 7.680 37.580 7.960 ;
        RECT 1.840 8.140 37.580 8.420 ;
        RECT 0.960 8.600 37.580 8.880 ;
        RECT 37.860 8.600 39.060 8.880 ;
        RECT 41.400 6.760 67.020 7.040 ;
        RECT 41.400 7.220 67.020 7.500 ;
        RECT 41.400 7.680 67.020 7.960 ;
        RECT 40.520 8.140 67.020 8.420 ;
        RECT 67.300 8.140 68.500 8.420 ;
  END
END dm_pair_right_mirror_n_1x2_id_r1_d2_mirror_p_1x2_id_r1_d1

END LIBRARY
