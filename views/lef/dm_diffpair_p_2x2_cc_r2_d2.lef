# dm_diffpair_p_2x2_cc_r2_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_diffpair_p_2x2_cc_r2_d2
  CLASS BLOCK ;
  FOREIGN dm_diffpair_p_2x2_cc_r2_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 36.800 BY 18.860 ;
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 34.820 15.040 35.100 15.320 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 34.820 15.500 35.100 15.780 ;
    END
  END INN
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 34.820 15.960 35.100 16.240 ;
    END
  END DP
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 34.820 16.420 35.100 16.700 ;
    END
  END DN
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 34.820 16.880 35.100 17.160 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 34.820 17.340 35.100 17.620 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 36.800 18.860 ;
      LAYER met1 ;
        RECT 0.000 0.000 36.800 18.860 ;
      LAYER via ;
        RECT 0.000 0.000 36.800 18.860 ;
      LAYER met2 ;
        RECT 1.190 6.760 35.100 7.040 ;
        RECT 1.650 7.220 35.100 7.500 ;
        RECT 2.110 7.680 35.100 7.960 ;
        RECT 2.570 8.140 35.100 8.420 ;
        RECT 3.030 8.600 35.100 8.880 ;
        RECT 0.500 9.060 36.300 9.340 ;
        RECT 1.190 15.040 34.820 15.320 ;
        RECT 1.650 15.500 34.820 15.780 ;
        RECT 2.110 15.960 34.820 16.240 ;
        RECT 2.570 16.420 34.820 16.700 ;
        RECT 3.030 16.880 34.820 17.160 ;
        RECT 0.500 17.340 34.820 17.620 ;
        RECT 35.100 17.340 36.300 17.620 ;
  END
END dm_diffpair_p_2x2_cc_r2_d2

END LIBRARY
