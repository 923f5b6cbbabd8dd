# dm_cascode_p_2x2_vb1s4_cc_r2_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_cascode_p_2x2_vb1s4_cc_r2_d2
  CLASS BLOCK ;
  FOREIGN dm_cascode_p_2x2_vb1s4_cc_r2_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 58.880 BY 22.540 ;
  PIN IIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 56.900 16.880 57.180 17.160 ;
    END
  END IIN
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 56.900 17.340 57.180 17.620 ;
    END
  END IB
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 56.900 17.800 57.180 18.080 ;
    END
  END OUT1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 56.900 18.260 57.180 18.540 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 56.900 21.020 57.180 21.300 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 58.880 22.540 ;
      LAYER met1 ;
        RECT 0.000 0.000 58.880 22.540 ;
      LAYER via ;
        RECT 0.000 0.000 58.880 22.540 ;
      LAYER met2 ;
        RECT 1.190 6.760 57.180 7.040 ;
        RECT 1.650 7.220 57.180 7.500 ;
        RECT 2.110 7.680 57.180 7.960 ;
        RECT 2.570 8.140 57.180 8.420 ;
        RECT 3.030 8.600 56.580 8.880 ;
        RECT 3.490 9.060 56.580 9.340 ;
        RECT 3.950 9.520 56.580 9.800 ;
        RECT 4.410 9.980 56.580 10.260 ;
        RECT 4.870 10.440 56.580 10.720 ;
        RECT 0.500 10.900 58.380 11.180 ;
        RECT 1.190 16.880 56.900 17.160 ;
        RECT 1.650 17.340 56.900 17.620 ;
        RECT 2.110 17.800 56.900 18.080 ;
        RECT 2.570 18.260 56.900 18.540 ;
        RECT 3.030 18.720 56.580 19.000 ;
        RECT 3.490 19.180 56.580 19.460 ;
        RECT 3.950 19.640 56.580 19.920 ;
        RECT 4.410 20.100 56.580 20.380 ;
        RECT 4.870 20.560 56.580 20.840 ;
        RECT 0.500 21.020 56.900 21.300 ;
        RECT 57.180 21.020 58.380 21.300 ;
  END
END dm_cascode_p_2x2_vb1s4_cc_r2_d2

END LIBRARY
