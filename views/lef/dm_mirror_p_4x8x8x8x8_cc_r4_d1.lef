# dm_mirror_p_4x8x8x8x8_cc_r4_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_mirror_p_4x8x8x8x8_cc_r4_d1
  CLASS BLOCK ;
  FOREIGN dm_mirror_p_4x8x8x8x8_cc_r4_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 62.560 BY 37.260 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 60.580 32.980 60.860 33.260 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 60.580 33.440 60.860 33.720 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 60.580 33.900 60.860 34.180 ;
    END
  END D2
  PIN D3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 60.580 34.360 60.860 34.640 ;
    END
  END D3
  PIN D4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 60.580 34.820 60.860 35.100 ;
    END
  END D4
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 60.580 35.280 60.860 35.560 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 60.580 35.740 60.860 36.020 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 62.560 37.260 ;
      LAYER met1 ;
        RECT 0.000 0.000 62.560 37.260 ;
      LAYER via ;
        RECT 0.000 0.000 62.560 37.260 ;
      LAYER met2 ;
        RECT 1.190 6.760 60.860 7.040 ;
        RECT 1.650 7.220 60.860 7.500 ;
        RECT 2.110 7.680 60.860 7.960 ;
        RECT 2.570 8.140 60.860 8.420 ;
        RECT 3.030 8.600 60.860 8.880 ;
        RECT 3.490 9.060 60.860 9.340 ;
        RECT 0.500 9.520 62.060 9.800 ;
        RECT 1.190 15.500 60.860 15.780 ;
        RECT 1.650 15.960 60.860 16.240 ;
        RECT 2.110 16.420 60.860 16.700 ;
        RECT 2.570 16.880 60.860 17.160 ;
        RECT 3.030 17.340 60.860 17.620 ;
        RECT 3.490 17.800 60.860 18.080 ;
        RECT 0.500 18.260 62.060 18.540 ;
        RECT 1.190 24.240 60.860 24.520 ;
        RECT 1.650 24.700 60.860 24.980 ;
        RECT 2.110 25.160 60.860 25.440 ;
        RECT 2.570 25.620 60.860 25.900 ;
        RECT 3.030 26.080 60.860 26.360 ;
        RECT 3.490 26.540 60.860 26.820 ;
        RECT 0.500 27.000 62.060 27.280 ;
        RECT 1.190 32.980 60.580 33.260 ;
        RECT 1.650 33.440 60.580 33.720 ;
        RECT 2.110 33.900 60.580 34.180 ;
        RECT 2.570 34.360 60.580 34.640 ;
        RECT 3.030 34.820 60.580 35.100 ;
        RECT 3.490 35.280 60.580 35.560 ;
        RECT 0.500 35.740 60.580 36.020 ;
        RECT 60.860 35.740 62.060 36.020 ;
  END
END dm_mirror_p_4x8x8x8x8_cc_r4_d1

END LIBRARY
