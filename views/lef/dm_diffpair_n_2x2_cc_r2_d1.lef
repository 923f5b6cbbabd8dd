# dm_diffpair_n_2x2_cc_r2_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_diffpair_n_2x2_cc_r2_d1
  CLASS BLOCK ;
  FOREIGN dm_diffpair_n_2x2_cc_r2_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 27.600 BY 19.780 ;
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 25.160 15.500 25.440 15.780 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 25.160 15.960 25.440 16.240 ;
    END
  END INN
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 25.160 16.420 25.440 16.700 ;
    END
  END DP
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 25.160 16.880 25.440 17.160 ;
    END
  END DN
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 25.160 17.340 25.440 17.620 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 25.160 17.800 25.440 18.080 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 27.600 19.780 ;
      LAYER met1 ;
        RECT 0.000 0.000 27.600 19.780 ;
      LAYER via ;
        RECT 0.000 0.000 27.600 19.780 ;
      LAYER met2 ;
        RECT 1.650 7.220 25.440 7.500 ;
        RECT 2.110 7.680 25.440 7.960 ;
        RECT 2.570 8.140 25.440 8.420 ;
        RECT 3.030 8.600 25.440 8.880 ;
        RECT 3.490 9.060 25.440 9.340 ;
        RECT 0.960 9.520 26.640 9.800 ;
        RECT 1.650 15.500 25.160 15.780 ;
        RECT 2.110 15.960 25.160 16.240 ;
        RECT 2.570 16.420 25.160 16.700 ;
        RECT 3.030 16.880 25.160 17.160 ;
        RECT 3.490 17.340 25.160 17.620 ;
        RECT 0.960 17.800 25.160 18.080 ;
        RECT 25.440 17.800 26.640 18.080 ;
  END
END dm_diffpair_n_2x2_cc_r2_d1

END LIBRARY
