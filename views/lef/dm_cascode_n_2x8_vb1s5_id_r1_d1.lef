# dm_cascode_n_2x8_vb1s5_id_r1_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_cascode_n_2x8_vb1s5_id_r1_d1
  CLASS BLOCK ;
  FOREIGN dm_cascode_n_2x8_vb1s5_id_r1_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 141.220 BY 13.800 ;
  PIN IIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 138.780 7.220 139.060 7.500 ;
    END
  END IIN
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 138.780 7.680 139.060 7.960 ;
    END
  END IB
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 138.780 8.140 139.060 8.420 ;
    END
  END OUT1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 138.780 8.600 139.060 8.880 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 138.780 11.820 139.060 12.100 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 141.220 13.800 ;
      LAYER met1 ;
        RECT 0.000 0.000 141.220 13.800 ;
      LAYER via ;
        RECT 0.000 0.000 141.220 13.800 ;
      LAYER met2 ;
        RECT 1.840 7.220 138.780 7.500 ;
        RECT 1.840 7.680 138.780 7.960 ;
        RECT 1.840 8.140 138.780 8.420 ;
        RECT 1.840 8.600 138.780 8.880 ;
        RECT 1.840 9.060 138.460 9.340 ;
        RECT 1.840 9.520 138.460 9.800 ;
        RECT 1.840 9.980 138.460 10.260 ;
        RECT 1.840 10.440 138.460 10.720 ;
        RECT 1.840 10.900 138.460 11.180 ;
        RECT 1.840 11.360 138.460 11.640 ;
        RECT 0.960 11.820 138.780 12.100 ;
        RECT 139.060 11.820 140.260 12.100 ;
  END
END dm_cascode_n_2x8_vb1s5_id_r1_d1

END LIBRARY
