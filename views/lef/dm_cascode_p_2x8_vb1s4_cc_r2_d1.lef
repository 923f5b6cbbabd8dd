# dm_cascode_p_2x8_vb1s4_cc_r2_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_cascode_p_2x8_vb1s4_cc_r2_d1
  CLASS BLOCK ;
  FOREIGN dm_cascode_p_2x8_vb1s4_cc_r2_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 79.120 BY 22.540 ;
  PIN IIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 77.140 16.880 77.420 17.160 ;
    END
  END IIN
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 77.140 17.340 77.420 17.620 ;
    END
  END IB
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 77.140 17.800 77.420 18.080 ;
    END
  END OUT1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 77.140 18.260 77.420 18.540 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 77.140 21.020 77.420 21.300 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 79.120 22.540 ;
      LAYER met1 ;
        RECT 0.000 0.000 79.120 22.540 ;
      LAYER via ;
        RECT 0.000 0.000 79.120 22.540 ;
      LAYER met2 ;
        RECT 1.190 6.760 77.420 7.040 ;
        RECT 1.650 7.220 77.420 7.500 ;
        RECT 2.110 7.680 77.420 7.960 ;
        RECT 2.570 8.140 77.420 8.420 ;
        RECT 3.030 8.600 76.820 8.880 ;
        RECT 3.490 9.060 76.820 9.340 ;
        RECT 3.950 9.520 76.820 9.800 ;
        RECT 4.410 9.980 76.820 10.260 ;
        RECT 4.870 10.440 76.820 10.720 ;
        RECT 0.500 10.900 78.620 11.180 ;
        RECT 1.190 16.880 77.140 17.160 ;
        RECT 1.650 17.340 77.140 17.620 ;
        RECT 2.110 17.800 77.140 18.080 ;
        RECT 2.570 18.260 77.140 18.540 ;
        RECT 3.030 18.720 76.820 19.000 ;
        RECT 3.490 19.180 76.820 19.460 ;
        RECT 3.950 19.640 76.820 19.920 ;
        RECT 4.410 20.100 76.820 20.380 ;
        RECT 4.870 20.560 76.820 20.840 ;
        RECT 0.500 21.020 77.140 21.300 ;
        RECT 77.420 21.020 78.620 21.300 ;
  END
END dm_cascode_p_2x8_vb1s4_cc_r2_d1

END LIBRARY
