# dm_resarray_1s1x1s2x1s4_id_r1_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_resarray_1s1x1s2x1s4_id_r1_d2
  CLASS BLOCK ;
  FOREIGN dm_resarray_1s1x1s2x1s4_id_r1_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 29.900 BY 26.680 ;
  PIN R1A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.460 20.100 27.740 20.380 ;
    END
  END R1A
  PIN R1B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.460 20.560 27.740 20.840 ;
    END
  END R1B
  PIN R2A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.460 21.020 27.740 21.300 ;
    END
  END R2A
  PIN R2B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.460 21.480 27.740 21.760 ;
    END
  END R2B
  PIN R3A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.460 21.940 27.740 22.220 ;
    END
  END R3A
  PIN R3B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.460 22.400 27.740 22.680 ;
    END
  END R3B
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 27.460 24.700 27.740 24.980 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 29.900 26.680 ;
      LAYER met1 ;
        RECT 0.000 0.000 29.900 26.680 ;
      LAYER via ;
        RECT 0.000 0.000 29.900 26.680 ;
      LAYER met2 ;
        RECT 1.650 2.160 27.740 2.440 ;
        RECT 2.110 2.620 27.740 2.900 ;
        RECT 2.570 3.080 27.740 3.360 ;
        RECT 3.030 3.540 27.740 3.820 ;
        RECT 3.490 4.000 27.740 4.280 ;
        RECT 3.950 4.460 27.740 4.740 ;
        RECT 4.410 4.920 27.140 5.200 ;
        RECT 4.870 5.380 27.140 5.660 ;
        RECT 5.330 5.840 27.140 6.120 ;
        RECT 5.790 6.300 27.140 6.580 ;
        RECT 0.960 6.760 28.940 7.040 ;
        RECT 1.650 20.100 27.460 20.380 ;
        RECT 2.110 20.560 27.460 20.840 ;
        RECT 2.570 21.020 27.460 21.300 ;
        RECT 3.030 21.480 27.460 21.760 ;
        RECT 3.490 21.940 27.460 22.220 ;
        RECT 3.950 22.400 27.460 22.680 ;
        RECT 4.410 22.860 27.140 23.140 ;
        RECT 4.870 23.320 27.140 23.600 ;
        RECT 5.330 23.780 27.140 24.060 ;
        RECT 5.790 24.240 27.140 24.520 ;
        RECT 0.960 24.700 27.460 24.980 ;
        RECT 27.740 24.700 28.940 24.980 ;
  END
END dm_resarray_1s1x1s2x1s4_id_r1_d2

END LIBRARY
