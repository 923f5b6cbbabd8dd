# dm_diffpair_n_4x4_cc_r2_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_diffpair_n_4x4_cc_r2_d2
  CLASS BLOCK ;
  FOREIGN dm_diffpair_n_4x4_cc_r2_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 47.840 BY 19.780 ;
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 45.400 15.500 45.680 15.780 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 45.400 15.960 45.680 16.240 ;
    END
  END INN
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 45.400 16.420 45.680 16.700 ;
    END
  END DP
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 45.400 16.880 45.680 17.160 ;
    END
  END DN
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 45.400 17.340 45.680 17.620 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 45.400 17.800 45.680 18.080 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 47.840 19.780 ;
      LAYER met1 ;
        RECT 0.000 0.000 47.840 19.780 ;
      LAYER via ;
        RECT 0.000 0.000 47.840 19.780 ;
      LAYER met2 ;
        RECT 1.650 7.220 45.680 7.500 ;
        RECT 2.110 7.680 45.680 7.960 ;
        RECT 2.570 8.140 45.680 8.420 ;
        RECT 3.030 8.600 45.680 8.880 ;
        RECT 3.490 9.060 45.680 9.340 ;
        RECT 0.960 9.520 46.880 9.800 ;
        RECT 1.650 15.500 45.400 15.780 ;
        RECT 2.110 15.960 45.400 16.240 ;
        RECT 2.570 16.420 45.400 16.700 ;
        RECT 3.030 16.880 45.400 17.160 ;
        RECT 3.490 17.340 45.400 17.620 ;
        RECT 0.960 17.800 45.400 18.080 ;
        RECT 45.680 17.800 46.880 18.080 ;
  END
END dm_diffpair_n_4x4_cc_r2_d2

END LIBRARY
