# dm_cascode_n_4x4x4x4x4_vb1s4_cc_r2_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_cascode_n_4x4x4x4x4_vb1s4_cc_r2_d1
  CLASS BLOCK ;
  FOREIGN dm_cascode_n_4x4x4x4x4_vb1s4_cc_r2_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 133.400 BY 28.980 ;
  PIN IIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 130.960 20.100 131.240 20.380 ;
    END
  END IIN
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 130.960 20.560 131.240 20.840 ;
    END
  END IB
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 130.960 21.020 131.240 21.300 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 130.960 21.480 131.240 21.760 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 130.960 21.940 131.240 22.220 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 130.960 22.400 131.240 22.680 ;
    END
  END OUT4
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 130.960 22.860 131.240 23.140 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 130.960 27.000 131.240 27.280 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 133.400 28.980 ;
      LAYER met1 ;
        RECT 0.000 0.000 133.400 28.980 ;
      LAYER via ;
        RECT 0.000 0.000 133.400 28.980 ;
      LAYER met2 ;
        RECT 1.650 7.220 131.240 7.500 ;
        RECT 2.110 7.680 131.240 7.960 ;
        RECT 2.570 8.140 131.240 8.420 ;
        RECT 3.030 8.600 131.240 8.880 ;
        RECT 3.490 9.060 131.240 9.340 ;
        RECT 3.950 9.520 131.240 9.800 ;
        RECT 4.410 9.980 131.240 10.260 ;
        RECT 4.870 10.440 130.640 10.720 ;
        RECT 5.330 10.900 130.640 11.180 ;
        RECT 5.790 11.360 130.640 11.640 ;
        RECT 6.250 11.820 130.640 12.100 ;
        RECT 6.710 12.280 130.640 12.560 ;
        RECT 7.170 12.740 130.640 13.020 ;
        RECT 7.630 13.200 130.640 13.480 ;
        RECT 8.090 13.660 130.640 13.940 ;
        RECT 0.960 14.120 132.440 14.400 ;
        RECT 1.650 20.100 130.960 20.380 ;
        RECT 2.110 20.560 130.960 20.840 ;
        RECT 2.570 21.020 130.960 21.300 ;
        RECT 3.030 21.480 130.960 21.760 ;
        RECT 3.490 21.940 130.960 22.220 ;
        RECT 3.950 22.400 130.960 22.680 ;
        RECT 4.410 22.860 130.960 23.140 ;
        RECT 4.870 23.320 130.640 23.600 ;
        RECT 5.330 23.780 130.640 24.060 ;
        RECT 5.790 24.240 130.640 24.520 ;
        RECT 6.250 24.700 130.640 24.980 ;
        RECT 6.710 25.160 130.640 25.440 ;
        RECT 7.170 25.620 130.640 25.900 ;
        RECT 7.630 26.080 130.640 26.360 ;
        RECT 8.090 26.540 130.640 26.820 ;
        RECT 0.960 27.000 130.960 27.280 ;
        RECT 131.240 27.000 132.440 27.280 ;
  END
END dm_cascode_n_4x4x4x4x4_vb1s4_cc_r2_d1

END LIBRARY
