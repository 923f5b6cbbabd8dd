# dm_diffpair_n_4x4_id_r1_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_diffpair_n_4x4_id_r1_d1
  CLASS BLOCK ;
  FOREIGN dm_diffpair_n_4x4_id_r1_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 55.200 BY 11.500 ;
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 52.760 7.220 53.040 7.500 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 52.760 7.680 53.040 7.960 ;
    END
  END INN
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 52.760 8.140 53.040 8.420 ;
    END
  END DP
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 52.760 8.600 53.040 8.880 ;
    END
  END DN
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 52.760 9.060 53.040 9.340 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 52.760 9.520 53.040 9.800 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 55.200 11.500 ;
      LAYER met1 ;
        RECT 0.000 0.000 55.200 11.500 ;
      LAYER via ;
        RECT 0.000 0.000 55.200 11.500 ;
      LAYER met2 ;
        RECT 1.840 7.220 52.760 7.500 ;
        RECT 1.840 7.680 52.760 7.960 ;
        RECT 1.840 8.140 52.760 8.420 ;
        RECT 1.840 8.600 52.760 8.880 ;
        RECT 1.840 9.060 52.760 9.340 ;
        RECT 0.960 9.520 52.760 9.800 ;
        RECT 53.040 9.520 54.240 9.800 ;
  END
END dm_diffpair_n_4x4_id_r1_d1

END LIBRARY
