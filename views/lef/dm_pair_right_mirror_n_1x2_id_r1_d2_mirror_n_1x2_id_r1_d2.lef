# dm_pair_right_mirror_n_1x2_id_r1_d2_mirror_n_1x2_id_r1_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_pair_right_mirror_n_1x2_id_r1_d2_mirror_n_1x2_id_r1_d2
  CLASS BLOCK ;
  FOREIGN dm_pair_right_mirror_n_1x2_id_r1_d2_mirror_n_1x2_id_r1_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 80.040 BY 10.580 ;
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
  PIN AB_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 37.580 8.600 37.860 8.880 ;
    END
    PORT
      LAYER met2 ;
        RECT 77.600 8.600 77.880 8.880 ;
    END
  END AB_B
  PIN B_D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 77.600 7.220 77.880 7.500 ;
    END
  END B_D0
  PIN B_D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 77.600 7.680 77.880 7.960 ;
    END
  END B_D1
  PIN B_S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 77.600 8.140 77.880 8.420 ;
    END
  END B_S
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 80.040 10.580 ;
      LAYER met1 ;
        RECT 0.000 0.000 80.040 10.580 ;
      LAYER via ;
        RECT 0.000 0.000 80.040 10.580 ;
      LAYER met2 ;
        RECT 1.840 7.220 37.580 7.500 ;
        RECT 1.840 7.680 37.580 7.960 ;
        RECT 1.840 8.140 37.580 8.420 ;
        RECT 0.960 8.600 37.580 8.880 ;
        RECT 37.860 8.600 39.060 8.880 ;
        RECT 41.860 7.220 77.600 7.500 ;
        RECT 41.860 7.680 77.600 7.960 ;
        RECT 41.860 8.140 77.600 8.420 ;
        RECT 40.980 8.600 77.600 8.880 ;
        RECT 77.880 8.600 79.080 8.880 ;
  END
END dm_pair_right_mirror_n_1x2_id_r1_d2_mirror_n_1x2_id_r1_d2

END LIBRARY
