# dm_mirror_n_1x2_id_r1_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_mirror_n_1x2_id_r1_d2
  CLASS BLOCK ;
  FOREIGN dm_mirror_n_1x2_id_r1_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 39.100 BY 9.660 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 37.120 7.220 37.400 7.500 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 37.120 7.680 37.400 7.960 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 37.120 8.140 37.400 8.420 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 37.120 6.760 37.400 7.040 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 39.100 9.660 ;
      LAYER met1 ;
        RECT 0.000 0.000 39.100 9.660 ;
      LAYER via ;
        RECT 0.000 0.000 39.100 9.660 ;
      LAYER met2 ;
        RECT 0.500 6.760 37.120 7.040 ;
        RECT 37.400 6.760 38.600 7.040 ;
        RECT 1.380 7.220 37.120 7.500 ;
        RECT 1.380 7.680 37.120 7.960 ;
        RECT 1.380 8.140 37.120 8.420 ;
  END
END dm_mirror_n_1x2_id_r1_d2

END LIBRARY
