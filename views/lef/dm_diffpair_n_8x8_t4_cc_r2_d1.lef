# dm_diffpair_n_8x8_t4_cc_r2_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_diffpair_n_8x8_t4_cc_r2_d1
  CLASS BLOCK ;
  FOREIGN dm_diffpair_n_8x8_t4_cc_r2_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 68.540 BY 20.700 ;
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 66.100 15.960 66.380 16.240 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 66.100 16.420 66.380 16.700 ;
    END
  END INN
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 66.100 16.880 66.380 17.160 ;
    END
  END DP
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 66.100 17.340 66.380 17.620 ;
    END
  END DN
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 66.100 17.800 66.380 18.080 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 66.100 18.720 66.380 19.000 ;
    END
  END B
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 66.100 18.260 66.380 18.540 ;
    END
  END TAIL
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 68.540 20.700 ;
      LAYER met1 ;
        RECT 0.000 0.000 68.540 20.700 ;
      LAYER via ;
        RECT 0.000 0.000 68.540 20.700 ;
      LAYER met2 ;
        RECT 1.650 7.220 66.380 7.500 ;
        RECT 2.110 7.680 66.380 7.960 ;
        RECT 2.570 8.140 66.380 8.420 ;
        RECT 3.030 8.600 66.380 8.880 ;
        RECT 3.490 9.060 66.380 9.340 ;
        RECT 3.950 9.520 66.380 9.800 ;
        RECT 0.960 9.980 67.580 10.260 ;
        RECT 1.650 15.960 66.100 16.240 ;
        RECT 2.110 16.420 66.100 16.700 ;
        RECT 2.570 16.880 66.100 17.160 ;
        RECT 3.030 17.340 66.100 17.620 ;
        RECT 3.490 17.800 66.100 18.080 ;
        RECT 3.950 18.260 66.100 18.540 ;
        RECT 0.960 18.720 66.100 19.000 ;
        RECT 66.380 18.720 67.580 19.000 ;
  END
END dm_diffpair_n_8x8_t4_cc_r2_d1

END LIBRARY
