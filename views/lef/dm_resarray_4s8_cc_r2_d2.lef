# dm_resarray_4s8_cc_r2_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_resarray_4s8_cc_r2_d2
  CLASS BLOCK ;
  FOREIGN dm_resarray_4s8_cc_r2_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 55.660 BY 72.220 ;
  PIN R1A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 53.220 56.440 53.500 56.720 ;
    END
  END R1A
  PIN R1B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 53.220 56.900 53.500 57.180 ;
    END
  END R1B
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 53.220 70.240 53.500 70.520 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 55.660 72.220 ;
      LAYER met1 ;
        RECT 0.000 0.000 55.660 72.220 ;
      LAYER via ;
        RECT 0.000 0.000 55.660 72.220 ;
      LAYER met2 ;
        RECT 1.650 2.160 53.500 2.440 ;
        RECT 2.110 2.620 53.500 2.900 ;
        RECT 2.570 3.080 52.900 3.360 ;
        RECT 3.030 3.540 52.900 3.820 ;
        RECT 3.490 4.000 52.900 4.280 ;
        RECT 3.950 4.460 52.900 4.740 ;
        RECT 4.410 4.920 52.900 5.200 ;
        RECT 4.870 5.380 52.900 5.660 ;
        RECT 5.330 5.840 52.900 6.120 ;
        RECT 5.790 6.300 52.900 6.580 ;
        RECT 6.250 6.760 52.900 7.040 ;
        RECT 6.710 7.220 52.900 7.500 ;
        RECT 7.170 7.680 52.900 7.960 ;
        RECT 7.630 8.140 52.900 8.420 ;
        RECT 8.090 8.600 52.900 8.880 ;
        RECT 8.550 9.060 52.900 9.340 ;
        RECT 9.010 9.520 52.900 9.800 ;
        RECT 9.470 9.980 52.900 10.260 ;
        RECT 9.930 10.440 52.900 10.720 ;
        RECT 10.390 10.900 52.900 11.180 ;
        RECT 10.850 11.360 52.900 11.640 ;
        RECT 11.310 11.820 52.900 12.100 ;
        RECT 11.770 12.280 52.900 12.560 ;
        RECT 12.230 12.740 52.900 13.020 ;
        RECT 12.690 13.200 52.900 13.480 ;
        RECT 13.150 13.660 52.900 13.940 ;
        RECT 13.610 14.120 52.900 14.400 ;
        RECT 14.070 14.580 52.900 14.860 ;
        RECT 14.530 15.040 52.900 15.320 ;
        RECT 14.990 15.500 52.900 15.780 ;
        RECT 0.960 15.960 54.700 16.240 ;
        RECT 1.650 29.300 53.500 29.580 ;
        RECT 2.110 29.760 53.500 30.040 ;
        RECT 2.570 30.220 52.900 30.500 ;
        RECT 3.030 30.680 52.900 30.960 ;
        RECT 3.490 31.140 52.900 31.420 ;
        RECT 3.950 31.600 52.900 31.880 ;
        RECT 4.410 32.060 52.900 32.340 ;
        RECT 4.870 32.520 52.900 32.800 ;
        RECT 5.330 32.980 52.900 33.260 ;
        RECT 5.790 33.440 52.900 33.720 ;
        RECT 6.250 33.900 52.900 34.180 ;
        RECT 6.710 34.360 52.900 34.640 ;
        RECT 7.170 34.820 52.900 35.100 ;
        RECT 7.630 35.280 52.900 35.560 ;
        RECT 8.090 35.740 52.900 36.020 ;
        RECT 8.550 36.200 52.900 36.480 ;
        RECT 9.010 36.660 52.900 36.940 ;
        RECT 9.470 37.120 52.900 37.400 ;
        RECT 9.930 37.580 52.900 37.860 ;
        RECT 10.390 38.040 52.900 38.320 ;
        RECT 10.850 38.500 52.900 38.780 ;
        RECT 11.310 38.960 52.900 39.240 ;
        RECT 11.770 39.420 52.900 39.700 ;
        RECT 12.230 39.880 52.900 40.160 ;
        RECT 12.690 40.340 52.900 40.620 ;
        RECT 13.150 40.800 52.900 41.080 ;
        RECT 13.610 41.260 52.900 41.540 ;
        RECT 14.070 41.720 52.900 42.000 ;
        RECT 14.530 42.180 52.900 42.460 ;
        RECT 14.990 42.640 52.900 42.920 ;
        RECT 0.960 43.100 54.700 43.380 ;
        RECT 1.650 56.440 53.220 56.720 ;
        RECT 2.110 56.900 53.220 57.180 ;
        RECT 2.570 57.360 52.900 57.640 ;
        RECT 3.030 57.820 52.900 58.100 ;
        RECT 3.490 58.280 52.900 58.560 ;
        RECT 3.950 58.740 52.900 59.020 ;
        RECT 4.410 59.200 52.900 59.480 ;
        RECT 4.870 59.660 52.900 59.940 ;
        RECT 5.330 60.120 52.900 60.400 ;
        RECT 5.790 60.580 52.900 60.860 ;
        RECT 6.250 61.040 52.900 61.320 ;
        RECT 6.710 61.500 52.900 61.780 ;
        RECT 7.170 61.960 52.900 62.240 ;
        RECT 7.630 62.420 52.900 62.700 ;
        RECT 8.090 62.880 52.900 63.160 ;
        RECT 8.550 63.340 52.900 63.620 ;
        RECT 9.010 63.800 52.900 64.080 ;
        RECT 9.470 64.260 52.900 64.540 ;
        RECT 9.930 64.720 52.900 65.000 ;
        RECT 10.390 65.180 52.900 65.460 ;
        RECT 10.850 65.640 52.900 65.920 ;
        RECT 11.310 66.100 52.900 66.380 ;
        RECT 11.770 66.560 52.900 66.840 ;
        RECT 12.230 67.020 52.900 67.300 ;
        RECT 12.690 67.480 52.900 67.760 ;
        RECT 13.150 67.940 52.900 68.220 ;
        RECT 13.610 68.400 52.900 68.680 ;
        RECT 14.070 68.860 52.900 69.140 ;
        RECT 14.530 69.320 52.900 69.600 ;
        RECT 14.990 69.780 52.900 70.060 ;
        RECT 0.960 70.240 53.220 70.520 ;
        RECT 53.500 70.240 54.700 70.520 ;
  END
END dm_resarray_4s8_cc_r2_d2

END LIBRARY
