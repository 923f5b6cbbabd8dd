# dm_pair_right_mirror_p_1x2_cc_r3_d2_mirror_p_1x2_cc_r3_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_pair_right_mirror_p_1x2_cc_r3_d2_mirror_p_1x2_cc_r3_d2
  CLASS BLOCK ;
  FOREIGN dm_pair_right_mirror_p_1x2_cc_r3_d2_mirror_p_1x2_cc_r3_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 61.640 BY 24.380 ;
  PIN A_D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.840 21.480 29.120 21.760 ;
    END
  END A_D0
  PIN A_D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.840 21.940 29.120 22.220 ;
    END
  END A_D1
  PIN A_S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.840 22.400 29.120 22.680 ;
    END
  END A_S
  PIN AB_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.840 22.860 29.120 23.140 ;
    END
    PORT
      LAYER met2 ;
        RECT 59.660 22.860 59.940 23.140 ;
    END
  END AB_B
  PIN B_D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 59.660 21.480 59.940 21.760 ;
    END
  END B_D0
  PIN B_D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 59.660 21.940 59.940 22.220 ;
    END
  END B_D1
  PIN B_S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 59.660 22.400 59.940 22.680 ;
    END
  END B_S
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 61.640 24.380 ;
      LAYER met1 ;
        RECT 0.000 0.000 61.640 24.380 ;
      LAYER via ;
        RECT 0.000 0.000 61.640 24.380 ;
      LAYER met2 ;
        RECT 1.190 6.760 29.120 7.040 ;
        RECT 1.650 7.220 29.120 7.500 ;
        RECT 2.110 7.680 29.120 7.960 ;
        RECT 0.500 8.140 30.320 8.420 ;
        RECT 1.190 14.120 29.120 14.400 ;
        RECT 1.650 14.580 29.120 14.860 ;
        RECT 2.110 15.040 29.120 15.320 ;
        RECT 0.500 15.500 30.320 15.780 ;
        RECT 1.190 21.480 28.840 21.760 ;
        RECT 1.650 21.940 28.840 22.220 ;
        RECT 2.110 22.400 28.840 22.680 ;
        RECT 0.500 22.860 28.840 23.140 ;
        RECT 29.120 22.860 30.320 23.140 ;
        RECT 32.010 6.760 59.940 7.040 ;
        RECT 32.470 7.220 59.940 7.500 ;
        RECT 32.930 7.680 59.940 7.960 ;
        RECT 31.320 8.140 61.140 8.420 ;
        RECT 32.010 14.120 59.940 14.400 ;
        RECT 32.470 14.580 59.940 14.860 ;
        RECT 32.930 15.040 59.940 15.320 ;
        RECT 31.320 15.500 61.140 15.780 ;
        RECT 32.010 21.480 59.660 21.760 ;
        RECT 32.470 21.940 59.660 22.220 ;
        RECT 32.930 22.400 59.660 22.680 ;
        RECT 31.320 22.860 59.660 23.140 ;
        RECT 59.940 22.860 61.140 23.140 ;
  END
END dm_pair_right_mirror_p_1x2_cc_r3_d2_mirror_p_1x2_cc_r3_d2

END LIBRARY
