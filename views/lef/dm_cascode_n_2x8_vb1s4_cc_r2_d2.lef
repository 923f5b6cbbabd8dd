# dm_cascode_n_2x8_vb1s4_cc_r2_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_cascode_n_2x8_vb1s4_cc_r2_d2
  CLASS BLOCK ;
  FOREIGN dm_cascode_n_2x8_vb1s4_cc_r2_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 90.160 BY 23.460 ;
  PIN IIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 87.720 17.340 88.000 17.620 ;
    END
  END IIN
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 87.720 17.800 88.000 18.080 ;
    END
  END IB
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 87.720 18.260 88.000 18.540 ;
    END
  END OUT1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 87.720 18.720 88.000 19.000 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 87.720 21.480 88.000 21.760 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 90.160 23.460 ;
      LAYER met1 ;
        RECT 0.000 0.000 90.160 23.460 ;
      LAYER via ;
        RECT 0.000 0.000 90.160 23.460 ;
      LAYER met2 ;
        RECT 1.650 7.220 88.000 7.500 ;
        RECT 2.110 7.680 88.000 7.960 ;
        RECT 2.570 8.140 88.000 8.420 ;
        RECT 3.030 8.600 88.000 8.880 ;
        RECT 3.490 9.060 87.400 9.340 ;
        RECT 3.950 9.520 87.400 9.800 ;
        RECT 4.410 9.980 87.400 10.260 ;
        RECT 4.870 10.440 87.400 10.720 ;
        RECT 5.330 10.900 87.400 11.180 ;
        RECT 0.960 11.360 89.200 11.640 ;
        RECT 1.650 17.340 87.720 17.620 ;
        RECT 2.110 17.800 87.720 18.080 ;
        RECT 2.570 18.260 87.720 18.540 ;
        RECT 3.030 18.720 87.720 19.000 ;
        RECT 3.490 19.180 87.400 19.460 ;
        RECT 3.950 19.640 87.400 19.920 ;
        RECT 4.410 20.100 87.400 20.380 ;
        RECT 4.870 20.560 87.400 20.840 ;
        RECT 5.330 21.020 87.400 21.300 ;
        RECT 0.960 21.480 87.720 21.760 ;
        RECT 88.000 21.480 89.200 21.760 ;
  END
END dm_cascode_n_2x8_vb1s4_cc_r2_d2

END LIBRARY
