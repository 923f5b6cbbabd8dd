# dm_cascode_p_6x6x6x6x6_vb2s2_cc_r2_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_cascode_p_6x6x6x6x6_vb2s2_cc_r2_d1
  CLASS BLOCK ;
  FOREIGN dm_cascode_p_6x6x6x6x6_vb2s2_cc_r2_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 182.620 BY 27.140 ;
  PIN IIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 180.640 19.180 180.920 19.460 ;
    END
  END IIN
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 180.640 19.640 180.920 19.920 ;
    END
  END IB
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 180.640 20.100 180.920 20.380 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 180.640 20.560 180.920 20.840 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 180.640 21.020 180.920 21.300 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 180.640 21.480 180.920 21.760 ;
    END
  END OUT4
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 180.640 21.940 180.920 22.220 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 180.640 25.620 180.920 25.900 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 182.620 27.140 ;
      LAYER met1 ;
        RECT 0.000 0.000 182.620 27.140 ;
      LAYER via ;
        RECT 0.000 0.000 182.620 27.140 ;
      LAYER met2 ;
        RECT 1.190 6.760 180.920 7.040 ;
        RECT 1.650 7.220 180.920 7.500 ;
        RECT 2.110 7.680 180.920 7.960 ;
        RECT 2.570 8.140 180.920 8.420 ;
        RECT 3.030 8.600 180.920 8.880 ;
        RECT 3.490 9.060 180.920 9.340 ;
        RECT 3.950 9.520 180.920 9.800 ;
        RECT 4.410 9.980 180.320 10.260 ;
        RECT 4.870 10.440 180.320 10.720 ;
        RECT 5.330 10.900 180.320 11.180 ;
        RECT 5.790 11.360 180.320 11.640 ;
        RECT 6.250 11.820 180.320 12.100 ;
        RECT 6.710 12.280 180.320 12.560 ;
        RECT 7.170 12.740 180.320 13.020 ;
        RECT 0.500 13.200 182.120 13.480 ;
        RECT 1.190 19.180 180.640 19.460 ;
        RECT 1.650 19.640 180.640 19.920 ;
        RECT 2.110 20.100 180.640 20.380 ;
        RECT 2.570 20.560 180.640 20.840 ;
        RECT 3.030 21.020 180.640 21.300 ;
        RECT 3.490 21.480 180.640 21.760 ;
        RECT 3.950 21.940 180.640 22.220 ;
        RECT 4.410 22.400 180.320 22.680 ;
        RECT 4.870 22.860 180.320 23.140 ;
        RECT 5.330 23.320 180.320 23.600 ;
        RECT 5.790 23.780 180.320 24.060 ;
        RECT 6.250 24.240 180.320 24.520 ;
        RECT 6.710 24.700 180.320 24.980 ;
        RECT 7.170 25.160 180.320 25.440 ;
        RECT 0.500 25.620 180.640 25.900 ;
        RECT 180.920 25.620 182.120 25.900 ;
  END
END dm_cascode_p_6x6x6x6x6_vb2s2_cc_r2_d1

END LIBRARY
