# dm_resarray_1s2x1s4x1s8_cc_r2_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_resarray_1s2x1s4x1s8_cc_r2_d1
  CLASS BLOCK ;
  FOREIGN dm_resarray_1s2x1s4x1s8_cc_r2_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 29.440 BY 54.280 ;
  PIN R1A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.000 44.480 27.280 44.760 ;
    END
  END R1A
  PIN R1B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.000 44.940 27.280 45.220 ;
    END
  END R1B
  PIN R2A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.000 45.400 27.280 45.680 ;
    END
  END R2A
  PIN R2B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.000 45.860 27.280 46.140 ;
    END
  END R2B
  PIN R3A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.000 46.320 27.280 46.600 ;
    END
  END R3A
  PIN R3B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.000 46.780 27.280 47.060 ;
    END
  END R3B
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 27.000 52.300 27.280 52.580 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 29.440 54.280 ;
      LAYER met1 ;
        RECT 0.000 0.000 29.440 54.280 ;
      LAYER via ;
        RECT 0.000 0.000 29.440 54.280 ;
      LAYER met2 ;
        RECT 1.650 2.160 27.280 2.440 ;
        RECT 2.110 2.620 27.280 2.900 ;
        RECT 2.570 3.080 27.280 3.360 ;
        RECT 3.030 3.540 27.280 3.820 ;
        RECT 3.490 4.000 27.280 4.280 ;
        RECT 3.950 4.460 27.280 4.740 ;
        RECT 4.410 4.920 26.680 5.200 ;
        RECT 4.870 5.380 26.680 5.660 ;
        RECT 5.330 5.840 26.680 6.120 ;
        RECT 5.790 6.300 26.680 6.580 ;
        RECT 6.250 6.760 26.680 7.040 ;
        RECT 6.710 7.220 26.680 7.500 ;
        RECT 7.170 7.680 26.680 7.960 ;
        RECT 7.630 8.140 26.680 8.420 ;
        RECT 8.090 8.600 26.680 8.880 ;
        RECT 8.550 9.060 26.680 9.340 ;
        RECT 9.010 9.520 26.680 9.800 ;
        RECT 0.960 9.980 28.480 10.260 ;
        RECT 1.650 23.320 27.280 23.600 ;
        RECT 2.110 23.780 27.280 24.060 ;
        RECT 2.570 24.240 27.280 24.520 ;
        RECT 3.030 24.700 27.280 24.980 ;
        RECT 3.490 25.160 27.280 25.440 ;
        RECT 3.950 25.620 27.280 25.900 ;
        RECT 4.410 26.080 26.680 26.360 ;
        RECT 4.870 26.540 26.680 26.820 ;
        RECT 5.330 27.000 26.680 27.280 ;
        RECT 5.790 27.460 26.680 27.740 ;
        RECT 6.250 27.920 26.680 28.200 ;
        RECT 6.710 28.380 26.680 28.660 ;
        RECT 7.170 28.840 26.680 29.120 ;
        RECT 7.630 29.300 26.680 29.580 ;
        RECT 8.090 29.760 26.680 30.040 ;
        RECT 8.550 30.220 26.680 30.500 ;
        RECT 9.010 30.680 26.680 30.960 ;
        RECT 0.960 31.140 28.480 31.420 ;
        RECT 1.650 44.480 27.000 44.760 ;
        RECT 2.110 44.940 27.000 45.220 ;
        RECT 2.570 45.400 27.000 45.680 ;
        RECT 3.030 45.860 27.000 46.140 ;
        RECT 3.490 46.320 27.000 46.600 ;
        RECT 3.950 46.780 27.000 47.060 ;
        RECT 4.410 47.240 26.680 47.520 ;
        RECT 4.870 47.700 26.680 47.980 ;
        RECT 5.330 48.160 26.680 48.440 ;
        RECT 5.790 48.620 26.680 48.900 ;
        RECT 6.250 49.080 26.680 49.360 ;
        RECT 6.710 49.540 26.680 49.820 ;
        RECT 7.170 50.000 26.680 50.280 ;
        RECT 7.630 50.460 26.680 50.740 ;
        RECT 8.090 50.920 26.680 51.200 ;
        RECT 8.550 51.380 26.680 51.660 ;
        RECT 9.010 51.840 26.680 52.120 ;
        RECT 0.960 52.300 27.000 52.580 ;
        RECT 27.280 52.300 28.480 52.580 ;
  END
END dm_resarray_1s2x1s4x1s8_cc_r2_d1

END LIBRARY
