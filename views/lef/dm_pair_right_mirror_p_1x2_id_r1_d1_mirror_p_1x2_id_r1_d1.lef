# dm_pair_right_mirror_p_1x2_id_r1_d1_mirror_p_1x2_id_r1_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_pair_right_mirror_p_1x2_id_r1_d1_mirror_p_1x2_id_r1_d1
  CLASS BLOCK ;
  FOREIGN dm_pair_right_mirror_p_1x2_id_r1_d1_mirror_p_1x2_id_r1_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 57.960 BY 9.660 ;
  PIN A_D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.000 6.760 27.280 7.040 ;
    END
  END A_D0
  PIN A_D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.000 7.220 27.280 7.500 ;
    END
  END A_D1
  PIN A_S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.000 7.680 27.280 7.960 ;
    END
  END A_S
  PIN AB_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.000 8.140 27.280 8.420 ;
    END
  END AB_B
  PIN B_D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 55.980 6.760 56.260 7.040 ;
    END
  END B_D0
  PIN B_D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 55.980 7.220 56.260 7.500 ;
    END
  END B_D1
  PIN B_S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 55.980 7.680 56.260 7.960 ;
    END
  END B_S
  PIN AB_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 55.980 8.140 56.260 8.420 ;
    END
  END AB_B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 57.960 9.660 ;
      LAYER met1 ;
        RECT 0.000 0.000 57.960 9.660 ;
      LAYER via ;
        RECT 0.000 0.000 57.960 9.660 ;
      LAYER met2 ;
        RECT 1.380 6.760 27.000 7.040 ;
        RECT 1.380 7.220 27.000 7.500 ;
        RECT 1.380 7.680 27.000 7.960 ;
        RECT 0.500 8.140 27.000 8.420 ;
        RECT 27.280 8.140 28.480 8.420 ;
        RECT 30.360 6.760 55.980 7.040 ;
        RECT 30.360 7.220 55.980 7.500 ;
        RECT 30.360 7.680 55.980 7.960 ;
        RECT 29.480 8.140 55.980 8.420 ;
        RECT 56.260 8.140 57.460 8.420 ;
  END
END dm_pair_right_mirror_p_1x2_id_r1_d1_mirror_p_1x2_id_r1_d1

END LIBRARY
