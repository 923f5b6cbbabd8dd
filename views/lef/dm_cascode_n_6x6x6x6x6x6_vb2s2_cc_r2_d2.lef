# dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r2_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r2_d2
  CLASS BLOCK ;
  FOREIGN dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r2_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 224.940 BY 29.900 ;
  PIN IIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 222.500 20.560 222.780 20.840 ;
    END
  END IIN
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 222.500 21.020 222.780 21.300 ;
    END
  END IB
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 222.500 21.480 222.780 21.760 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 222.500 21.940 222.780 22.220 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 222.500 22.400 222.780 22.680 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 222.500 22.860 222.780 23.140 ;
    END
  END OUT4
  PIN OUT5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 222.500 23.320 222.780 23.600 ;
    END
  END OUT5
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 222.500 23.780 222.780 24.060 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 222.500 27.920 222.780 28.200 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 224.940 29.900 ;
      LAYER met1 ;
        RECT 0.000 0.000 224.940 29.900 ;
      LAYER via ;
        RECT 0.000 0.000 224.940 29.900 ;
      LAYER met2 ;
        RECT 1.650 7.220 222.780 7.500 ;
        RECT 2.110 7.680 222.780 7.960 ;
        RECT 2.570 8.140 222.780 8.420 ;
        RECT 3.030 8.600 222.780 8.880 ;
        RECT 3.490 9.060 222.780 9.340 ;
        RECT 3.950 9.520 222.780 9.800 ;
        RECT 4.410 9.980 222.780 10.260 ;
        RECT 4.870 10.440 222.780 10.720 ;
        RECT 5.330 10.900 222.180 11.180 ;
        RECT 5.790 11.360 222.180 11.640 ;
        RECT 6.250 11.820 222.180 12.100 ;
        RECT 6.710 12.280 222.180 12.560 ;
        RECT 7.170 12.740 222.180 13.020 ;
        RECT 7.630 13.200 222.180 13.480 ;
        RECT 8.090 13.660 222.180 13.940 ;
        RECT 8.550 14.120 222.180 14.400 ;
        RECT 0.960 14.580 223.980 14.860 ;
        RECT 1.650 20.560 222.500 20.840 ;
        RECT 2.110 21.020 222.500 21.300 ;
        RECT 2.570 21.480 222.500 21.760 ;
        RECT 3.030 21.940 222.500 22.220 ;
        RECT 3.490 22.400 222.500 22.680 ;
        RECT 3.950 22.860 222.500 23.140 ;
        RECT 4.410 23.320 222.500 23.600 ;
        RECT 4.870 23.780 222.500 24.060 ;
        RECT 5.330 24.240 222.180 24.520 ;
        RECT 5.790 24.700 222.180 24.980 ;
        RECT 6.250 25.160 222.180 25.440 ;
        RECT 6.710 25.620 222.180 25.900 ;
        RECT 7.170 26.080 222.180 26.360 ;
        RECT 7.630 26.540 222.180 26.820 ;
        RECT 8.090 27.000 222.180 27.280 ;
        RECT 8.550 27.460 222.180 27.740 ;
        RECT 0.960 27.920 222.500 28.200 ;
        RECT 222.780 27.920 223.980 28.200 ;
  END
END dm_cascode_n_6x6x6x6x6x6_vb2s2_cc_r2_d2

END LIBRARY
