# dm_cascode_p_4x4x4x4x4_vb1s4_id_r2_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_cascode_p_4x4x4x4x4_vb1s4_id_r2_d1
  CLASS BLOCK ;
  FOREIGN dm_cascode_p_4x4x4x4x4_vb1s4_id_r2_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 132.480 BY 28.060 ;
  PIN IIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 130.500 19.640 130.780 19.920 ;
    END
  END IIN
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 130.500 20.100 130.780 20.380 ;
    END
  END IB
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 130.500 20.560 130.780 20.840 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 130.500 21.020 130.780 21.300 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 130.500 21.480 130.780 21.760 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 130.500 21.940 130.780 22.220 ;
    END
  END OUT4
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 130.500 22.400 130.780 22.680 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 130.500 26.540 130.780 26.820 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 132.480 28.060 ;
      LAYER met1 ;
        RECT 0.000 0.000 132.480 28.060 ;
      LAYER via ;
        RECT 0.000 0.000 132.480 28.060 ;
      LAYER met2 ;
        RECT 1.190 6.760 130.780 7.040 ;
        RECT 1.650 7.220 130.780 7.500 ;
        RECT 2.110 7.680 130.780 7.960 ;
        RECT 2.570 8.140 130.780 8.420 ;
        RECT 3.030 8.600 130.780 8.880 ;
        RECT 3.490 9.060 130.780 9.340 ;
        RECT 3.950 9.520 130.780 9.800 ;
        RECT 4.410 9.980 130.180 10.260 ;
        RECT 4.870 10.440 130.180 10.720 ;
        RECT 5.330 10.900 130.180 11.180 ;
        RECT 5.790 11.360 130.180 11.640 ;
        RECT 6.250 11.820 130.180 12.100 ;
        RECT 6.710 12.280 130.180 12.560 ;
        RECT 7.170 12.740 130.180 13.020 ;
        RECT 7.630 13.200 130.180 13.480 ;
        RECT 0.500 13.660 131.980 13.940 ;
        RECT 1.190 19.640 130.500 19.920 ;
        RECT 1.650 20.100 130.500 20.380 ;
        RECT 2.110 20.560 130.500 20.840 ;
        RECT 2.570 21.020 130.500 21.300 ;
        RECT 3.030 21.480 130.500 21.760 ;
        RECT 3.490 21.940 130.500 22.220 ;
        RECT 3.950 22.400 130.500 22.680 ;
        RECT 4.410 22.860 130.180 23.140 ;
        RECT 4.870 23.320 130.180 23.600 ;
        RECT 5.330 23.780 130.180 24.060 ;
        RECT 5.790 24.240 130.180 24.520 ;
        RECT 6.250 24.700 130.180 24.980 ;
        RECT 6.710 25.160 130.180 25.440 ;
        RECT 7.170 25.620 130.180 25.900 ;
        RECT 7.630 26.080 130.180 26.360 ;
        RECT 0.500 26.540 130.500 26.820 ;
        RECT 130.780 26.540 131.980 26.820 ;
  END
END dm_cascode_p_4x4x4x4x4_vb1s4_id_r2_d1

END LIBRARY
