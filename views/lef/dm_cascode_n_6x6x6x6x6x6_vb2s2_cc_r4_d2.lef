# dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r4_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r4_d2
  CLASS BLOCK ;
  FOREIGN dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r4_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 128.800 BY 56.580 ;
  PIN IIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 126.360 47.240 126.640 47.520 ;
    END
  END IIN
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 126.360 47.700 126.640 47.980 ;
    END
  END IB
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 126.360 48.160 126.640 48.440 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 126.360 48.620 126.640 48.900 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 126.360 49.080 126.640 49.360 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 126.360 49.540 126.640 49.820 ;
    END
  END OUT4
  PIN OUT5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 126.360 50.000 126.640 50.280 ;
    END
  END OUT5
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 126.360 50.460 126.640 50.740 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 126.360 54.600 126.640 54.880 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 128.800 56.580 ;
      LAYER met1 ;
        RECT 0.000 0.000 128.800 56.580 ;
      LAYER via ;
        RECT 0.000 0.000 128.800 56.580 ;
      LAYER met2 ;
        RECT 1.650 7.220 126.640 7.500 ;
        RECT 2.110 7.680 126.640 7.960 ;
        RECT 2.570 8.140 126.640 8.420 ;
        RECT 3.030 8.600 126.640 8.880 ;
        RECT 3.490 9.060 126.640 9.340 ;
        RECT 3.950 9.520 126.640 9.800 ;
        RECT 4.410 9.980 126.640 10.260 ;
        RECT 4.870 10.440 126.640 10.720 ;
        RECT 5.330 10.900 126.040 11.180 ;
        RECT 5.790 11.360 126.040 11.640 ;
        RECT 6.250 11.820 126.040 12.100 ;
        RECT 6.710 12.280 126.040 12.560 ;
        RECT 7.170 12.740 126.040 13.020 ;
        RECT 7.630 13.200 126.040 13.480 ;
        RECT 8.090 13.660 126.040 13.940 ;
        RECT 8.550 14.120 126.040 14.400 ;
        RECT 0.960 14.580 127.840 14.860 ;
        RECT 1.650 20.560 126.640 20.840 ;
        RECT 2.110 21.020 126.640 21.300 ;
        RECT 2.570 21.480 126.640 21.760 ;
        RECT 3.030 21.940 126.640 22.220 ;
        RECT 3.490 22.400 126.640 22.680 ;
        RECT 3.950 22.860 126.640 23.140 ;
        RECT 4.410 23.320 126.640 23.600 ;
        RECT 4.870 23.780 126.640 24.060 ;
        RECT 5.330 24.240 126.040 24.520 ;
        RECT 5.790 24.700 126.040 24.980 ;
        RECT 6.250 25.160 126.040 25.440 ;
        RECT 6.710 25.620 126.040 25.900 ;
        RECT 7.170 26.080 126.040 26.360 ;
        RECT 7.630 26.540 126.040 26.820 ;
        RECT 8.090 27.000 126.040 27.280 ;
        RECT 8.550 27.460 126.040 27.740 ;
        RECT 0.960 27.920 127.840 28.200 ;
        RECT 1.650 33.900 126.640 34.180 ;
        RECT 2.110 34.360 126.640 34.640 ;
        RECT 2.570 34.820 126.640 35.100 ;
        RECT 3.030 35.280 126.640 35.560 ;
        RECT 3.490 35.740 126.640 36.020 ;
        RECT 3.950 36.200 126.640 36.480 ;
        RECT 4.410 36.660 126.640 36.940 ;
        RECT 4.870 37.120 126.640 37.400 ;
        RECT 5.330 37.580 126.040 37.860 ;
        RECT 5.790 38.040 126.040 38.320 ;
        RECT 6.250 38.500 126.040 38.780 ;
        RECT 6.710 38.960 126.040 39.240 ;
        RECT 7.170 39.420 126.040 39.700 ;
        RECT 7.630 39.880 126.040 40.160 ;
        RECT 8.090 40.340 126.040 40.620 ;
        RECT 8.550 40.800 126.040 41.080 ;
        RECT 0.960 41.260 127.840 41.540 ;
        RECT 1.650 47.240 126.360 47.520 ;
        RECT 2.110 47.700 126.360 47.980 ;
        RECT 2.570 48.160 126.360 48.440 ;
        RECT 3.030 48.620 126.360 48.900 ;
        RECT 3.490 49.080 126.360 49.360 ;
        RECT 3.950 49.540 126.360 49.820 ;
        RECT 4.410 50.000 126.360 50.280 ;
        RECT 4.870 50.460 126.360 50.740 ;
        RECT 5.330 50.920 126.040 51.200 ;
        RECT 5.790 51.380 126.040 51.660 ;
        RECT 6.250 51.840 126.040 52.120 ;
        RECT 6.710 52.300 126.040 52.580 ;
        RECT 7.170 52.760 126.040 53.040 ;
        RECT 7.630 53.220 126.040 53.500 ;
        RECT 8.090 53.680 126.040 53.960 ;
        RECT 8.550 54.140 126.040 54.420 ;
        RECT 0.960 54.600 126.360 54.880 ;
        RECT 126.640 54.600 127.840 54.880 ;
  END
END dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r4_d2

END LIBRARY
