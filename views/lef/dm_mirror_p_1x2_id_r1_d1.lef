# dm_mirror_p_1x2_id_r1_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_mirror_p_1x2_id_r1_d1
  CLASS BLOCK ;
  FOREIGN dm_mirror_p_1x2_id_r1_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 28.980 BY 9.660 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.000 6.760 27.280 7.040 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.000 7.220 27.280 7.500 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.000 7.680 27.280 7.960 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 27.000 8.140 27.280 8.420 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 28.980 9.660 ;
      LAYER met1 ;
        RECT 0.000 0.000 28.980 9.660 ;
      LAYER via ;
        RECT 0.000 0.000 28.980 9.660 ;
      LAYER met2 ;
        RECT 1.380 6.760 27.000 7.040 ;
        RECT 1.380 7.220 27.000 7.500 ;
        RECT 1.380 7.680 27.000 7.960 ;
        RECT 0.500 8.140 27.000 8.420 ;
        RECT 27.280 8.140 28.480 8.420 ;
  END
END dm_mirror_p_1x2_id_r1_d1

END LIBRARY
