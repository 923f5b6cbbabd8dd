# dm_resarray_1s2x1s2_cc_r2_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_resarray_1s2x1s2_cc_r2_d1
  CLASS BLOCK ;
  FOREIGN dm_resarray_1s2x1s2_cc_r2_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 15.180 BY 39.100 ;
  PIN R1A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.740 34.360 13.020 34.640 ;
    END
  END R1A
  PIN R1B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.740 34.820 13.020 35.100 ;
    END
  END R1B
  PIN R2A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.740 35.280 13.020 35.560 ;
    END
  END R2A
  PIN R2B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.740 35.740 13.020 36.020 ;
    END
  END R2B
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 12.740 37.120 13.020 37.400 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 15.180 39.100 ;
      LAYER met1 ;
        RECT 0.000 0.000 15.180 39.100 ;
      LAYER via ;
        RECT 0.000 0.000 15.180 39.100 ;
      LAYER met2 ;
        RECT 1.650 2.160 13.020 2.440 ;
        RECT 2.110 2.620 13.020 2.900 ;
        RECT 2.570 3.080 13.020 3.360 ;
        RECT 3.030 3.540 13.020 3.820 ;
        RECT 3.490 4.000 12.420 4.280 ;
        RECT 3.950 4.460 12.420 4.740 ;
        RECT 0.960 4.920 14.220 5.200 ;
        RECT 1.650 18.260 13.020 18.540 ;
        RECT 2.110 18.720 13.020 19.000 ;
        RECT 2.570 19.180 13.020 19.460 ;
        RECT 3.030 19.640 13.020 19.920 ;
        RECT 3.490 20.100 12.420 20.380 ;
        RECT 3.950 20.560 12.420 20.840 ;
        RECT 0.960 21.020 14.220 21.300 ;
        RECT 1.650 34.360 12.740 34.640 ;
        RECT 2.110 34.820 12.740 35.100 ;
        RECT 2.570 35.280 12.740 35.560 ;
        RECT 3.030 35.740 12.740 36.020 ;
        RECT 3.490 36.200 12.420 36.480 ;
        RECT 3.950 36.660 12.420 36.940 ;
        RECT 0.960 37.120 12.740 37.400 ;
        RECT 13.020 37.120 14.220 37.400 ;
  END
END dm_resarray_1s2x1s2_cc_r2_d1

END LIBRARY
