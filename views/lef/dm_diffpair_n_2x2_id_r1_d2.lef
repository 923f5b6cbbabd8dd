# dm_diffpair_n_2x2_id_r1_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_diffpair_n_2x2_id_r1_d2
  CLASS BLOCK ;
  FOREIGN dm_diffpair_n_2x2_id_r1_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 45.080 BY 11.500 ;
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 42.640 7.220 42.920 7.500 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 42.640 7.680 42.920 7.960 ;
    END
  END INN
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 42.640 8.140 42.920 8.420 ;
    END
  END DP
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 42.640 8.600 42.920 8.880 ;
    END
  END DN
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 42.640 9.060 42.920 9.340 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 42.640 9.520 42.920 9.800 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 45.080 11.500 ;
      LAYER met1 ;
        RECT 0.000 0.000 45.080 11.500 ;
      LAYER via ;
        RECT 0.000 0.000 45.080 11.500 ;
      LAYER met2 ;
        RECT 1.840 7.220 42.640 7.500 ;
        RECT 1.840 7.680 42.640 7.960 ;
        RECT 1.840 8.140 42.640 8.420 ;
        RECT 1.840 8.600 42.640 8.880 ;
        RECT 1.840 9.060 42.640 9.340 ;
        RECT 0.960 9.520 42.640 9.800 ;
        RECT 42.920 9.520 44.120 9.800 ;
  END
END dm_diffpair_n_2x2_id_r1_d2

END LIBRARY
