# dm_diffpair_p_4x4_id_r1_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_diffpair_p_4x4_id_r1_d2
  CLASS BLOCK ;
  FOREIGN dm_diffpair_p_4x4_id_r1_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 64.400 BY 10.580 ;
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 62.420 6.760 62.700 7.040 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 62.420 7.220 62.700 7.500 ;
    END
  END INN
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 62.420 7.680 62.700 7.960 ;
    END
  END DP
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 62.420 8.140 62.700 8.420 ;
    END
  END DN
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 62.420 8.600 62.700 8.880 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 62.420 9.060 62.700 9.340 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 64.400 10.580 ;
      LAYER met1 ;
        RECT 0.000 0.000 64.400 10.580 ;
      LAYER via ;
        RECT 0.000 0.000 64.400 10.580 ;
      LAYER met2 ;
        RECT 1.380 6.760 62.420 7.040 ;
        RECT 1.380 7.220 62.420 7.500 ;
        RECT 1.380 7.680 62.420 7.960 ;
        RECT 1.380 8.140 62.420 8.420 ;
        RECT 1.380 8.600 62.420 8.880 ;
        RECT 0.500 9.060 62.420 9.340 ;
        RECT 62.700 9.060 63.900 9.340 ;
  END
END dm_diffpair_p_4x4_id_r1_d2

END LIBRARY
