# dm_cascode_p_4x4x4x4x4_vb1s4_cc_r2_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_cascode_p_4x4x4x4x4_vb1s4_cc_r2_d2
  CLASS BLOCK ;
  FOREIGN dm_cascode_p_4x4x4x4x4_vb1s4_cc_r2_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 142.600 BY 28.060 ;
  PIN IIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 140.620 19.640 140.900 19.920 ;
    END
  END IIN
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 140.620 20.100 140.900 20.380 ;
    END
  END IB
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 140.620 20.560 140.900 20.840 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 140.620 21.020 140.900 21.300 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 140.620 21.480 140.900 21.760 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 140.620 21.940 140.900 22.220 ;
    END
  END OUT4
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 140.620 22.400 140.900 22.680 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 140.620 26.540 140.900 26.820 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 142.600 28.060 ;
      LAYER met1 ;
        RECT 0.000 0.000 142.600 28.060 ;
      LAYER via ;
        RECT 0.000 0.000 142.600 28.060 ;
      LAYER met2 ;
        RECT 1.190 6.760 140.900 7.040 ;
        RECT 1.650 7.220 140.900 7.500 ;
        RECT 2.110 7.680 140.900 7.960 ;
        RECT 2.570 8.140 140.900 8.420 ;
        RECT 3.030 8.600 140.900 8.880 ;
        RECT 3.490 9.060 140.900 9.340 ;
        RECT 3.950 9.520 140.900 9.800 ;
        RECT 4.410 9.980 140.300 10.260 ;
        RECT 4.870 10.440 140.300 10.720 ;
        RECT 5.330 10.900 140.300 11.180 ;
        RECT 5.790 11.360 140.300 11.640 ;
        RECT 6.250 11.820 140.300 12.100 ;
        RECT 6.710 12.280 140.300 12.560 ;
        RECT 7.170 12.740 140.300 13.020 ;
        RECT 7.630 13.200 140.300 13.480 ;
        RECT 0.500 13.660 142.100 13.940 ;
        RECT 1.190 19.640 140.620 19.920 ;
        RECT 1.650 20.100 140.620 20.380 ;
        RECT 2.110 20.560 140.620 20.840 ;
        RECT 2.570 21.020 140.620 21.300 ;
        RECT 3.030 21.480 140.620 21.760 ;
        RECT 3.490 21.940 140.620 22.220 ;
        RECT 3.950 22.400 140.620 22.680 ;
        RECT 4.410 22.860 140.300 23.140 ;
        RECT 4.870 23.320 140.300 23.600 ;
        RECT 5.330 23.780 140.300 24.060 ;
        RECT 5.790 24.240 140.300 24.520 ;
        RECT 6.250 24.700 140.300 24.980 ;
        RECT 6.710 25.160 140.300 25.440 ;
        RECT 7.170 25.620 140.300 25.900 ;
        RECT 7.630 26.080 140.300 26.360 ;
        RECT 0.500 26.540 140.620 26.820 ;
        RECT 140.900 26.540 142.100 26.820 ;
  END
END dm_cascode_p_4x4x4x4x4_vb1s4_cc_r2_d2

END LIBRARY
