# dm_mirror_p_4x8x8x8x8_id_r2_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_mirror_p_4x8x8x8x8_id_r2_d1
  CLASS BLOCK ;
  FOREIGN dm_mirror_p_4x8x8x8x8_id_r2_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 108.100 BY 19.780 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 106.120 15.500 106.400 15.780 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 106.120 15.960 106.400 16.240 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 106.120 16.420 106.400 16.700 ;
    END
  END D2
  PIN D3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 106.120 16.880 106.400 17.160 ;
    END
  END D3
  PIN D4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 106.120 17.340 106.400 17.620 ;
    END
  END D4
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 106.120 17.800 106.400 18.080 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 106.120 18.260 106.400 18.540 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 108.100 19.780 ;
      LAYER met1 ;
        RECT 0.000 0.000 108.100 19.780 ;
      LAYER via ;
        RECT 0.000 0.000 108.100 19.780 ;
      LAYER met2 ;
        RECT 1.190 6.760 106.400 7.040 ;
        RECT 1.650 7.220 106.400 7.500 ;
        RECT 2.110 7.680 106.400 7.960 ;
        RECT 2.570 8.140 106.400 8.420 ;
        RECT 3.030 8.600 106.400 8.880 ;
        RECT 3.490 9.060 106.400 9.340 ;
        RECT 0.500 9.520 107.600 9.800 ;
        RECT 1.190 15.500 106.120 15.780 ;
        RECT 1.650 15.960 106.120 16.240 ;
        RECT 2.110 16.420 106.120 16.700 ;
        RECT 2.570 16.880 106.120 17.160 ;
        RECT 3.030 17.340 106.120 17.620 ;
        RECT 3.490 17.800 106.120 18.080 ;
        RECT 0.500 18.260 106.120 18.540 ;
        RECT 106.400 18.260 107.600 18.540 ;
  END
END dm_mirror_p_4x8x8x8x8_id_r2_d1

END LIBRARY
