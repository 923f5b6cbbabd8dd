# dm_mirror_p_2x8_cc_r2_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_mirror_p_2x8_cc_r2_d1
  CLASS BLOCK ;
  FOREIGN dm_mirror_p_2x8_cc_r2_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 40.940 BY 17.020 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 38.960 14.120 39.240 14.400 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 38.960 14.580 39.240 14.860 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 38.960 15.040 39.240 15.320 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 38.960 15.500 39.240 15.780 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 40.940 17.020 ;
      LAYER met1 ;
        RECT 0.000 0.000 40.940 17.020 ;
      LAYER via ;
        RECT 0.000 0.000 40.940 17.020 ;
      LAYER met2 ;
        RECT 1.190 6.760 39.240 7.040 ;
        RECT 1.650 7.220 39.240 7.500 ;
        RECT 2.110 7.680 39.240 7.960 ;
        RECT 0.500 8.140 40.440 8.420 ;
        RECT 1.190 14.120 38.960 14.400 ;
        RECT 1.650 14.580 38.960 14.860 ;
        RECT 2.110 15.040 38.960 15.320 ;
        RECT 0.500 15.500 38.960 15.780 ;
        RECT 39.240 15.500 40.440 15.780 ;
  END
END dm_mirror_p_2x8_cc_r2_d1

END LIBRARY
