# dm_mirror_n_1x2_cc_r3_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_mirror_n_1x2_cc_r3_d1
  CLASS BLOCK ;
  FOREIGN dm_mirror_n_1x2_cc_r3_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 21.620 BY 25.300 ;
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 19.180 21.940 19.460 22.220 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 19.180 22.400 19.460 22.680 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 19.180 22.860 19.460 23.140 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 19.180 23.320 19.460 23.600 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 21.620 25.300 ;
      LAYER met1 ;
        RECT 0.000 0.000 21.620 25.300 ;
      LAYER via ;
        RECT 0.000 0.000 21.620 25.300 ;
      LAYER met2 ;
        RECT 1.650 7.220 19.460 7.500 ;
        RECT 2.110 7.680 19.460 7.960 ;
        RECT 2.570 8.140 19.460 8.420 ;
        RECT 0.960 8.600 20.660 8.880 ;
        RECT 1.650 14.580 19.460 14.860 ;
        RECT 2.110 15.040 19.460 15.320 ;
        RECT 2.570 15.500 19.460 15.780 ;
        RECT 0.960 15.960 20.660 16.240 ;
        RECT 1.650 21.940 19.180 22.220 ;
        RECT 2.110 22.400 19.180 22.680 ;
        RECT 2.570 22.860 19.180 23.140 ;
        RECT 0.960 23.320 19.180 23.600 ;
        RECT 19.460 23.320 20.660 23.600 ;
  END
END dm_mirror_n_1x2_cc_r3_d1

END LIBRARY
