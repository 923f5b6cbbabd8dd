# dm_mirror_n_2x8_cc_r2_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_mirror_n_2x8_cc_r2_d2
  CLASS BLOCK ;
  FOREIGN dm_mirror_n_2x8_cc_r2_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 51.060 BY 17.020 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 49.080 14.580 49.360 14.860 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 49.080 15.040 49.360 15.320 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 49.080 15.500 49.360 15.780 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 49.080 14.120 49.360 14.400 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 51.060 17.020 ;
      LAYER met1 ;
        RECT 0.000 0.000 51.060 17.020 ;
      LAYER via ;
        RECT 0.000 0.000 51.060 17.020 ;
      LAYER met2 ;
        RECT 0.500 6.760 50.560 7.040 ;
        RECT 1.190 7.220 49.360 7.500 ;
        RECT 1.650 7.680 49.360 7.960 ;
        RECT 2.110 8.140 49.360 8.420 ;
        RECT 0.500 14.120 49.080 14.400 ;
        RECT 49.360 14.120 50.560 14.400 ;
        RECT 1.190 14.580 49.080 14.860 ;
        RECT 1.650 15.040 49.080 15.320 ;
        RECT 2.110 15.500 49.080 15.780 ;
  END
END dm_mirror_n_2x8_cc_r2_d2

END LIBRARY
