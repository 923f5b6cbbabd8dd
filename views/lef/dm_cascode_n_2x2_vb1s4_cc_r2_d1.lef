# dm_cascode_n_2x2_vb1s4_cc_r2_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_cascode_n_2x2_vb1s4_cc_r2_d1
  CLASS BLOCK ;
  FOREIGN dm_cascode_n_2x2_vb1s4_cc_r2_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 49.680 BY 23.460 ;
  PIN IIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 47.240 17.340 47.520 17.620 ;
    END
  END IIN
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 47.240 17.800 47.520 18.080 ;
    END
  END IB
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 47.240 18.260 47.520 18.540 ;
    END
  END OUT1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 47.240 18.720 47.520 19.000 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 47.240 21.480 47.520 21.760 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 49.680 23.460 ;
      LAYER met1 ;
        RECT 0.000 0.000 49.680 23.460 ;
      LAYER via ;
        RECT 0.000 0.000 49.680 23.460 ;
      LAYER met2 ;
        RECT 1.650 7.220 47.520 7.500 ;
        RECT 2.110 7.680 47.520 7.960 ;
        RECT 2.570 8.140 47.520 8.420 ;
        RECT 3.030 8.600 47.520 8.880 ;
        RECT 3.490 9.060 46.920 9.340 ;
        RECT 3.950 9.520 46.920 9.800 ;
        RECT 4.410 9.980 46.920 10.260 ;
        RECT 4.870 10.440 46.920 10.720 ;
        RECT 5.330 10.900 46.920 11.180 ;
        RECT 0.960 11.360 48.720 11.640 ;
        RECT 1.650 17.340 47.240 17.620 ;
        RECT 2.110 17.800 47.240 18.080 ;
        RECT 2.570 18.260 47.240 18.540 ;
        RECT 3.030 18.720 47.240 19.000 ;
        RECT 3.490 19.180 46.920 19.460 ;
        RECT 3.950 19.640 46.920 19.920 ;
        RECT 4.410 20.100 46.920 20.380 ;
        RECT 4.870 20.560 46.920 20.840 ;
        RECT 5.330 21.020 46.920 21.300 ;
        RECT 0.960 21.480 47.240 21.760 ;
        RECT 47.520 21.480 48.720 21.760 ;
  END
END dm_cascode_n_2x2_vb1s4_cc_r2_d1

END LIBRARY
