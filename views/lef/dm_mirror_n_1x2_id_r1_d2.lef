# dm_mirror_n_1x2_id_r1_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_mirror_n_1x2_id_r1_d2
  CLASS BLOCK ;
  FOREIGN dm_mirror_n_1x2_id_r1_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 40.020 BY 10.580 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 37.580 7.220 37.860 7.500 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 37.580 7.680 37.860 7.960 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 37.580 8.140 37.860 8.420 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 37.580 8.600 37.860 8.880 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 40.020 10.580 ;
      LAYER met1 ;
        RECT 0.000 0.000 40.020 10.580 ;
      LAYER via ;
        RECT 0.000 0.000 40.020 10.580 ;
      LAYER met2 ;
        RECT 1.840 7.220 37.580 7.500 ;
        RECT 1.840 7.680 37.580 7.960 ;
        RECT 1.840 8.140 37.580 8.420 ;
        RECT 0.960 8.600 37.580 8.880 ;
        RECT 37.860 8.600 39.060 8.880 ;
  END
END dm_mirror_n_1x2_id_r1_d2

END LIBRARY
