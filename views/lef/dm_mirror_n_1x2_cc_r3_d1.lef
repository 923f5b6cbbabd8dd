# dm_mirror_n_1x2_cc_r3_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_mirror_n_1x2_cc_r3_d1
  CLASS BLOCK ;
  FOREIGN dm_mirror_n_1x2_cc_r3_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 20.700 BY 24.380 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 18.720 21.940 19.000 22.220 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 18.720 22.400 19.000 22.680 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 18.720 22.860 19.000 23.140 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 18.720 21.480 19.000 21.760 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 20.700 24.380 ;
      LAYER met1 ;
        RECT 0.000 0.000 20.700 24.380 ;
      LAYER via ;
        RECT 0.000 0.000 20.700 24.380 ;
      LAYER met2 ;
        RECT 0.500 6.760 20.200 7.040 ;
        RECT 1.190 7.220 19.000 7.500 ;
        RECT 1.650 7.680 19.000 7.960 ;
        RECT 2.110 8.140 19.000 8.420 ;
        RECT 0.500 14.120 20.200 14.400 ;
        RECT 1.190 14.580 19.000 14.860 ;
        RECT 1.650 15.040 19.000 15.320 ;
        RECT 2.110 15.500 19.000 15.780 ;
        RECT 0.500 21.480 18.720 21.760 ;
        RECT 19.000 21.480 20.200 21.760 ;
        RECT 1.190 21.940 18.720 22.220 ;
        RECT 1.650 22.400 18.720 22.680 ;
        RECT 2.110 22.860 18.720 23.140 ;
  END
END dm_mirror_n_1x2_cc_r3_d1

END LIBRARY
