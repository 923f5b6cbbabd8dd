# dm_mirror_p_1x2_cc_r3_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_mirror_p_1x2_cc_r3_d2
  CLASS BLOCK ;
  FOREIGN dm_mirror_p_1x2_cc_r3_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 30.820 BY 24.380 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.840 21.480 29.120 21.760 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.840 21.940 29.120 22.220 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.840 22.400 29.120 22.680 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 28.840 22.860 29.120 23.140 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 30.820 24.380 ;
      LAYER met1 ;
        RECT 0.000 0.000 30.820 24.380 ;
      LAYER via ;
        RECT 0.000 0.000 30.820 24.380 ;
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
  END
END dm_mirror_p_1x2_cc_r3_d2

END LIBRARY
