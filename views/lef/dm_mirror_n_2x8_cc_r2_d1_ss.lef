# dm_mirror_n_2x8_cc_r2_d1_ss: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_mirror_n_2x8_cc_r2_d1_ss
  CLASS BLOCK ;
  FOREIGN dm_mirror_n_2x8_cc_r2_d1_ss 0 0 ;
  ORIGIN 0 0 ;
  SIZE 42.320 BY 18.860 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 39.880 15.040 40.160 15.320 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 39.880 15.500 40.160 15.780 ;
    END
  END D1
  PIN S0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 39.880 15.960 40.160 16.240 ;
    END
  END S0
  PIN S1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 39.880 16.420 40.160 16.700 ;
    END
  END S1
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 39.880 16.880 40.160 17.160 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 42.320 18.860 ;
      LAYER met1 ;
        RECT 0.000 0.000 42.320 18.860 ;
      LAYER via ;
        RECT 0.000 0.000 42.320 18.860 ;
      LAYER met2 ;
        RECT 1.650 7.220 40.160 7.500 ;
        RECT 2.110 7.680 40.160 7.960 ;
        RECT 2.570 8.140 40.160 8.420 ;
        RECT 3.030 8.600 40.160 8.880 ;
        RECT 0.960 9.060 41.360 9.340 ;
        RECT 1.650 15.040 39.880 15.320 ;
        RECT 2.110 15.500 39.880 15.780 ;
        RECT 2.570 15.960 39.880 16.240 ;
        RECT 3.030 16.420 39.880 16.700 ;
        RECT 0.960 16.880 39.880 17.160 ;
        RECT 40.160 16.880 41.360 17.160 ;
  END
END dm_mirror_n_2x8_cc_r2_d1_ss

END LIBRARY
