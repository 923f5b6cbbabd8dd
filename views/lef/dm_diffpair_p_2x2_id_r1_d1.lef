# dm_diffpair_p_2x2_id_r1_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_diffpair_p_2x2_id_r1_d1
  CLASS BLOCK ;
  FOREIGN dm_diffpair_p_2x2_id_r1_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 34.040 BY 10.580 ;
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 32.060 6.760 32.340 7.040 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 32.060 7.220 32.340 7.500 ;
    END
  END INN
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 32.060 7.680 32.340 7.960 ;
    END
  END DP
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 32.060 8.140 32.340 8.420 ;
    END
  END DN
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 32.060 8.600 32.340 8.880 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 32.060 9.060 32.340 9.340 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 34.040 10.580 ;
      LAYER met1 ;
        RECT 0.000 0.000 34.040 10.580 ;
      LAYER via ;
        RECT 0.000 0.000 34.040 10.580 ;
      LAYER met2 ;
        RECT 1.380 6.760 32.060 7.040 ;
        RECT 1.380 7.220 32.060 7.500 ;
        RECT 1.380 7.680 32.060 7.960 ;
        RECT 1.380 8.140 32.060 8.420 ;
        RECT 1.380 8.600 32.060 8.880 ;
        RECT 0.500 9.060 32.060 9.340 ;
        RECT 32.340 9.060 33.540 9.340 ;
  END
END dm_diffpair_p_2x2_id_r1_d1

END LIBRARY
