# dm_mirror_n_4x1s4_cc_r2_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_mirror_n_4x1s4_cc_r2_d2
  CLASS BLOCK ;
  FOREIGN dm_mirror_n_4x1s4_cc_r2_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 48.300 BY 20.700 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 45.860 15.960 46.140 16.240 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 45.860 16.420 46.140 16.700 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 45.860 16.880 46.140 17.160 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 45.860 18.720 46.140 19.000 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 48.300 20.700 ;
      LAYER met1 ;
        RECT 0.000 0.000 48.300 20.700 ;
      LAYER via ;
        RECT 0.000 0.000 48.300 20.700 ;
      LAYER met2 ;
        RECT 1.650 7.220 46.140 7.500 ;
        RECT 2.110 7.680 46.140 7.960 ;
        RECT 2.570 8.140 46.140 8.420 ;
        RECT 3.030 8.600 45.540 8.880 ;
        RECT 3.490 9.060 45.540 9.340 ;
        RECT 3.950 9.520 45.540 9.800 ;
        RECT 0.960 9.980 47.340 10.260 ;
        RECT 1.650 15.960 45.860 16.240 ;
        RECT 2.110 16.420 45.860 16.700 ;
        RECT 2.570 16.880 45.860 17.160 ;
        RECT 3.030 17.340 45.540 17.620 ;
        RECT 3.490 17.800 45.540 18.080 ;
        RECT 3.950 18.260 45.540 18.540 ;
        RECT 0.960 18.720 45.860 19.000 ;
        RECT 46.140 18.720 47.340 19.000 ;
  END
END dm_mirror_n_4x1s4_cc_r2_d2

END LIBRARY
