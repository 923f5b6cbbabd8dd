# dm_resarray_1s2x1s4x1s8_id_r1_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_resarray_1s2x1s4x1s8_id_r1_d1
  CLASS BLOCK ;
  FOREIGN dm_resarray_1s2x1s4x1s8_id_r1_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 42.320 BY 33.120 ;
  PIN R1A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 39.880 23.320 40.160 23.600 ;
    END
  END R1A
  PIN R1B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 39.880 23.780 40.160 24.060 ;
    END
  END R1B
  PIN R2A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 39.880 24.240 40.160 24.520 ;
    END
  END R2A
  PIN R2B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 39.880 24.700 40.160 24.980 ;
    END
  END R2B
  PIN R3A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 39.880 25.160 40.160 25.440 ;
    END
  END R3A
  PIN R3B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 39.880 25.620 40.160 25.900 ;
    END
  END R3B
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 39.880 31.140 40.160 31.420 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 42.320 33.120 ;
      LAYER met1 ;
        RECT 0.000 0.000 42.320 33.120 ;
      LAYER via ;
        RECT 0.000 0.000 42.320 33.120 ;
      LAYER met2 ;
        RECT 1.650 2.160 40.160 2.440 ;
        RECT 2.110 2.620 40.160 2.900 ;
        RECT 2.570 3.080 40.160 3.360 ;
        RECT 3.030 3.540 40.160 3.820 ;
        RECT 3.490 4.000 40.160 4.280 ;
        RECT 3.950 4.460 40.160 4.740 ;
        RECT 4.410 4.920 39.560 5.200 ;
        RECT 4.870 5.380 39.560 5.660 ;
        RECT 5.330 5.840 39.560 6.120 ;
        RECT 5.790 6.300 39.560 6.580 ;
        RECT 6.250 6.760 39.560 7.040 ;
        RECT 6.710 7.220 39.560 7.500 ;
        RECT 7.170 7.680 39.560 7.960 ;
        RECT 7.630 8.140 39.560 8.420 ;
        RECT 8.090 8.600 39.560 8.880 ;
        RECT 8.550 9.060 39.560 9.340 ;
        RECT 9.010 9.520 39.560 9.800 ;
        RECT 0.960 9.980 41.360 10.260 ;
        RECT 1.650 23.320 39.880 23.600 ;
        RECT 2.110 23.780 39.880 24.060 ;
        RECT 2.570 24.240 39.880 24.520 ;
        RECT 3.030 24.700 39.880 24.980 ;
        RECT 3.490 25.160 39.880 25.440 ;
        RECT 3.950 25.620 39.880 25.900 ;
        RECT 4.410 26.080 39.560 26.360 ;
        RECT 4.870 26.540 39.560 26.820 ;
        RECT 5.330 27.000 39.560 27.280 ;
        RECT 5.790 27.460 39.560 27.740 ;
        RECT 6.250 27.920 39.560 28.200 ;
        RECT 6.710 28.380 39.560 28.660 ;
        RECT 7.170 28.840 39.560 29.120 ;
        RECT 7.630 29.300 39.560 29.580 ;
        RECT 8.090 29.760 39.560 30.040 ;
        RECT 8.550 30.220 39.560 30.500 ;
        RECT 9.010 30.680 39.560 30.960 ;
        RECT 0.960 31.140 39.880 31.420 ;
        RECT 40.160 31.140 41.360 31.420 ;
  END
END dm_resarray_1s2x1s4x1s8_id_r1_d1

END LIBRARY
