# dm_resarray_2s2x2s2_id_r1_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_resarray_2s2x2s2_id_r1_d2
  CLASS BLOCK ;
  FOREIGN dm_resarray_2s2x2s2_id_r1_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 30.820 BY 24.840 ;
  PIN R1A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.380 19.180 28.660 19.460 ;
    END
  END R1A
  PIN R1B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.380 19.640 28.660 19.920 ;
    END
  END R1B
  PIN R2A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.380 20.100 28.660 20.380 ;
    END
  END R2A
  PIN R2B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.380 20.560 28.660 20.840 ;
    END
  END R2B
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 28.380 22.860 28.660 23.140 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 30.820 24.840 ;
      LAYER met1 ;
        RECT 0.000 0.000 30.820 24.840 ;
      LAYER via ;
        RECT 0.000 0.000 30.820 24.840 ;
      LAYER met2 ;
        RECT 1.650 2.160 28.660 2.440 ;
        RECT 2.110 2.620 28.660 2.900 ;
        RECT 2.570 3.080 28.660 3.360 ;
        RECT 3.030 3.540 28.660 3.820 ;
        RECT 3.490 4.000 28.060 4.280 ;
        RECT 3.950 4.460 28.060 4.740 ;
        RECT 4.410 4.920 28.060 5.200 ;
        RECT 4.870 5.380 28.060 5.660 ;
        RECT 0.960 5.840 29.860 6.120 ;
        RECT 1.650 19.180 28.380 19.460 ;
        RECT 2.110 19.640 28.380 19.920 ;
        RECT 2.570 20.100 28.380 20.380 ;
        RECT 3.030 20.560 28.380 20.840 ;
        RECT 3.490 21.020 28.060 21.300 ;
        RECT 3.950 21.480 28.060 21.760 ;
        RECT 4.410 21.940 28.060 22.220 ;
        RECT 4.870 22.400 28.060 22.680 ;
        RECT 0.960 22.860 28.380 23.140 ;
        RECT 28.660 22.860 29.860 23.140 ;
  END
END dm_resarray_2s2x2s2_id_r1_d2

END LIBRARY
