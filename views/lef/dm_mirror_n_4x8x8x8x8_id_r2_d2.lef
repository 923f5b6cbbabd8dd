# dm_mirror_n_4x8x8x8x8_id_r2_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_mirror_n_4x8x8x8x8_id_r2_d2
  CLASS BLOCK ;
  FOREIGN dm_mirror_n_4x8x8x8x8_id_r2_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 119.140 BY 20.700 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 116.700 15.960 116.980 16.240 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 116.700 16.420 116.980 16.700 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 116.700 16.880 116.980 17.160 ;
    END
  END D2
  PIN D3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 116.700 17.340 116.980 17.620 ;
    END
  END D3
  PIN D4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 116.700 17.800 116.980 18.080 ;
    END
  END D4
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 116.700 18.260 116.980 18.540 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 116.700 18.720 116.980 19.000 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 119.140 20.700 ;
      LAYER met1 ;
        RECT 0.000 0.000 119.140 20.700 ;
      LAYER via ;
        RECT 0.000 0.000 119.140 20.700 ;
      LAYER met2 ;
        RECT 1.650 7.220 116.980 7.500 ;
        RECT 2.110 7.680 116.980 7.960 ;
        RECT 2.570 8.140 116.980 8.420 ;
        RECT 3.030 8.600 116.980 8.880 ;
        RECT 3.490 9.060 116.980 9.340 ;
        RECT 3.950 9.520 116.980 9.800 ;
        RECT 0.960 9.980 118.180 10.260 ;
        RECT 1.650 15.960 116.700 16.240 ;
        RECT 2.110 16.420 116.700 16.700 ;
        RECT 2.570 16.880 116.700 17.160 ;
        RECT 3.030 17.340 116.700 17.620 ;
        RECT 3.490 17.800 116.700 18.080 ;
        RECT 3.950 18.260 116.700 18.540 ;
        RECT 0.960 18.720 116.700 19.000 ;
        RECT 116.980 18.720 118.180 19.000 ;
  END
END dm_mirror_n_4x8x8x8x8_id_r2_d2

END LIBRARY
