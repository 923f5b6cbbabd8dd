# dm_mirror_n_2x8_cc_r2_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_mirror_n_2x8_cc_r2_d2
  CLASS BLOCK ;
  FOREIGN dm_mirror_n_2x8_cc_r2_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 51.980 BY 17.940 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 49.540 14.580 49.820 14.860 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 49.540 15.040 49.820 15.320 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 49.540 15.500 49.820 15.780 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 49.540 15.960 49.820 16.240 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 51.980 17.940 ;
      LAYER met1 ;
        RECT 0.000 0.000 51.980 17.940 ;
      LAYER via ;
        RECT 0.000 0.000 51.980 17.940 ;
      LAYER met2 ;
        RECT 1.650 7.220 49.820 7.500 ;
        RECT 2.110 7.680 49.820 7.960 ;
        RECT 2.570 8.140 49.820 8.420 ;
        RECT 0.960 8.600 51.020 8.880 ;
        RECT 1.650 14.580 49.540 14.860 ;
        RECT 2.110 15.040 49.540 15.320 ;
        RECT 2.570 15.500 49.540 15.780 ;
        RECT 0.960 15.960 49.540 16.240 ;
        RECT 49.820 15.960 51.020 16.240 ;
  END
END dm_mirror_n_2x8_cc_r2_d2

END LIBRARY
