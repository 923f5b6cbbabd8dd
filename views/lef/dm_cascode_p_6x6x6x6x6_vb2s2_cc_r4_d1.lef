# dm_cascode_p_6x6x6x6x6_vb2s2_cc_r4_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_cascode_p_6x6x6x6x6_vb2s2_cc_r4_d1
  CLASS BLOCK ;
  FOREIGN dm_cascode_p_6x6x6x6x6_vb2s2_cc_r4_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 101.660 BY 51.980 ;
  PIN IIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 99.680 44.020 99.960 44.300 ;
    END
  END IIN
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 99.680 44.480 99.960 44.760 ;
    END
  END IB
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 99.680 44.940 99.960 45.220 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 99.680 45.400 99.960 45.680 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 99.680 45.860 99.960 46.140 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 99.680 46.320 99.960 46.600 ;
    END
  END OUT4
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 99.680 46.780 99.960 47.060 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 99.680 50.460 99.960 50.740 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 101.660 51.980 ;
      LAYER met1 ;
        RECT 0.000 0.000 101.660 51.980 ;
      LAYER via ;
        RECT 0.000 0.000 101.660 51.980 ;
      LAYER met2 ;
        RECT 1.190 6.760 99.960 7.040 ;
        RECT 1.650 7.220 99.960 7.500 ;
        RECT 2.110 7.680 99.960 7.960 ;
        RECT 2.570 8.140 99.960 8.420 ;
        RECT 3.030 8.600 99.960 8.880 ;
        RECT 3.490 9.060 99.960 9.340 ;
        RECT 3.950 9.520 99.960 9.800 ;
        RECT 4.410 9.980 99.360 10.260 ;
        RECT 4.870 10.440 99.360 10.720 ;
        RECT 5.330 10.900 99.360 11.180 ;
        RECT 5.790 11.360 99.360 11.640 ;
        RECT 6.250 11.820 99.360 12.100 ;
        RECT 6.710 12.280 99.360 12.560 ;
        RECT 7.170 12.740 99.360 13.020 ;
        RECT 0.500 13.200 101.160 13.480 ;
        RECT 1.190 19.180 99.960 19.460 ;
        RECT 1.650 19.640 99.960 19.920 ;
        RECT 2.110 20.100 99.960 20.380 ;
        RECT 2.570 20.560 99.960 20.840 ;
        RECT 3.030 21.020 99.960 21.300 ;
        RECT 3.490 21.480 99.960 21.760 ;
        RECT 3.950 21.940 99.960 22.220 ;
        RECT 4.410 22.400 99.360 22.680 ;
        RECT 4.870 22.860 99.360 23.140 ;
        RECT 5.330 23.320 99.360 23.600 ;
        RECT 5.790 23.780 99.360 24.060 ;
        RECT 6.250 24.240 99.360 24.520 ;
        RECT 6.710 24.700 99.360 24.980 ;
        RECT 7.170 25.160 99.360 25.440 ;
        RECT 0.500 25.620 101.160 25.900 ;
        RECT 1.190 31.600 99.960 31.880 ;
        RECT 1.650 32.060 99.960 32.340 ;
        RECT 2.110 32.520 99.960 32.800 ;
        RECT 2.570 32.980 99.960 33.260 ;
        RECT 3.030 33.440 99.960 33.720 ;
        RECT 3.490 33.900 99.960 34.180 ;
        RECT 3.950 34.360 99.960 34.640 ;
        RECT 4.410 34.820 99.360 35.100 ;
        RECT 4.870 35.280 99.360 35.560 ;
        RECT 5.330 35.740 99.360 36.020 ;
        RECT 5.790 36.200 99.360 36.480 ;
        RECT 6.250 36.660 99.360 36.940 ;
        RECT 6.710 37.120 99.360 37.400 ;
        RECT 7.170 37.580 99.360 37.860 ;
        RECT 0.500 38.040 101.160 38.320 ;
        RECT 1.190 44.020 99.680 44.300 ;
        RECT 1.650 44.480 99.680 44.760 ;
        RECT 2.110 44.940 99.680 45.220 ;
        RECT 2.570 45.400 99.680 45.680 ;
        RECT 3.030 45.860 99.680 46.140 ;
        RECT 3.490 46.320 99.680 46.600 ;
        RECT 3.950 46.780 99.680 47.060 ;
        RECT 4.410 47.240 99.360 47.520 ;
        RECT 4.870 47.700 99.360 47.980 ;
        RECT 5.330 48.160 99.360 48.440 ;
        RECT 5.790 48.620 99.360 48.900 ;
        RECT 6.250 49.080 99.360 49.360 ;
        RECT 6.710 49.540 99.360 49.820 ;
        RECT 7.170 50.000 99.360 50.280 ;
        RECT 0.500 50.460 99.680 50.740 ;
        RECT 99.960 50.460 101.160 50.740 ;
  END
END dm_cascode_p_6x6x6x6x6_vb2s2_cc_r4_d1

END LIBRARY
