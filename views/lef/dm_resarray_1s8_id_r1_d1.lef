# dm_resarray_1s8_id_r1_d1: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_resarray_1s8_id_r1_d1
  CLASS BLOCK ;
  FOREIGN dm_resarray_1s8_id_r1_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 27.600 BY 25.760 ;
  PIN R1A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 25.160 19.640 25.440 19.920 ;
    END
  END R1A
  PIN R1B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 25.160 20.100 25.440 20.380 ;
    END
  END R1B
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 25.160 23.780 25.440 24.060 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 27.600 25.760 ;
      LAYER met1 ;
        RECT 0.000 0.000 27.600 25.760 ;
      LAYER via ;
        RECT 0.000 0.000 27.600 25.760 ;
      LAYER met2 ;
        RECT 1.650 2.160 25.440 2.440 ;
        RECT 2.110 2.620 25.440 2.900 ;
        RECT 2.570 3.080 24.840 3.360 ;
        RECT 3.030 3.540 24.840 3.820 ;
        RECT 3.490 4.000 24.840 4.280 ;
        RECT 3.950 4.460 24.840 4.740 ;
        RECT 4.410 4.920 24.840 5.200 ;
        RECT 4.870 5.380 24.840 5.660 ;
        RECT 5.330 5.840 24.840 6.120 ;
        RECT 0.960 6.300 26.640 6.580 ;
        RECT 1.650 19.640 25.160 19.920 ;
        RECT 2.110 20.100 25.160 20.380 ;
        RECT 2.570 20.560 24.840 20.840 ;
        RECT 3.030 21.020 24.840 21.300 ;
        RECT 3.490 21.480 24.840 21.760 ;
        RECT 3.950 21.940 24.840 22.220 ;
        RECT 4.410 22.400 24.840 22.680 ;
        RECT 4.870 22.860 24.840 23.140 ;
        RECT 5.330 23.320 24.840 23.600 ;
        RECT 0.960 23.780 25.160 24.060 ;
        RECT 25.440 23.780 26.640 24.060 ;
  END
END dm_resarray_1s8_id_r1_d1

END LIBRARY
