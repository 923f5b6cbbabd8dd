# dm_mirror_n_2x8_id_r1_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_mirror_n_2x8_id_r1_d1
  CLASS BLOCK ;
  FOREIGN dm_mirror_n_2x8_id_r1_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 65.320 BY 10.580 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 62.880 7.220 63.160 7.500 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 62.880 7.680 63.160 7.960 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 62.880 8.140 63.160 8.420 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 62.880 8.600 63.160 8.880 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 65.320 10.580 ;
      LAYER met1 ;
        RECT 0.000 0.000 65.320 10.580 ;
      LAYER via ;
        RECT 0.000 0.000 65.320 10.580 ;
      LAYER met2 ;
        RECT 1.840 7.220 62.880 7.500 ;
        RECT 1.840 7.680 62.880 7.960 ;
        RECT 1.840 8.140 62.880 8.420 ;
        RECT 0.960 8.600 62.880 8.880 ;
        RECT 63.160 8.600 64.360 8.880 ;
  END
END dm_mirror_n_2x8_id_r1_d1

END LIBRARY
