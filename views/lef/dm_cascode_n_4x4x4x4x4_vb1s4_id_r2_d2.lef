# dm_cascode_n_4x4x4x4x4_vb1s4_id_r2_d2: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_cascode_n_4x4x4x4x4_vb1s4_id_r2_d2
  CLASS BLOCK ;
  FOREIGN dm_cascode_n_4x4x4x4x4_vb1s4_id_r2_d2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 143.520 BY 28.980 ;
  PIN IIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 141.080 20.100 141.360 20.380 ;
    END
  END IIN
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 141.080 20.560 141.360 20.840 ;
    END
  END IB
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 141.080 21.020 141.360 21.300 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 141.080 21.480 141.360 21.760 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 141.080 21.940 141.360 22.220 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 141.080 22.400 141.360 22.680 ;
    END
  END OUT4
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 141.080 22.860 141.360 23.140 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 141.080 27.000 141.360 27.280 ;
    END
  END B
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 143.520 28.980 ;
      LAYER met1 ;
        RECT 0.000 0.000 143.520 28.980 ;
      LAYER via ;
        RECT 0.000 0.000 143.520 28.980 ;
      LAYER met2 ;
        RECT 1.650 7.220 141.360 7.500 ;
        RECT 2.110 7.680 141.360 7.960 ;
        RECT 2.570 8.140 141.360 8.420 ;
        RECT 3.030 8.600 141.360 8.880 ;
        RECT 3.490 9.060 141.360 9.340 ;
        RECT 3.950 9.520 141.360 9.800 ;
        RECT 4.410 9.980 141.360 10.260 ;
        RECT 4.870 10.440 140.760 10.720 ;
        RECT 5.330 10.900 140.760 11.180 ;
        RECT 5.790 11.360 140.760 11.640 ;
        RECT 6.250 11.820 140.760 12.100 ;
        RECT 6.710 12.280 140.760 12.560 ;
        RECT 7.170 12.740 140.760 13.020 ;
        RECT 7.630 13.200 140.760 13.480 ;
        RECT 8.090 13.660 140.760 13.940 ;
        RECT 0.960 14.120 142.560 14.400 ;
        RECT 1.650 20.100 141.080 20.380 ;
        RECT 2.110 20.560 141.080 20.840 ;
        RECT 2.570 21.020 141.080 21.300 ;
        RECT 3.030 21.480 141.080 21.760 ;
        RECT 3.490 21.940 141.080 22.220 ;
        RECT 3.950 22.400 141.080 22.680 ;
        RECT 4.410 22.860 141.080 23.140 ;
        RECT 4.870 23.320 140.760 23.600 ;
        RECT 5.330 23.780 140.760 24.060 ;
        RECT 5.790 24.240 140.760 24.520 ;
        RECT 6.250 24.700 140.760 24.980 ;
        RECT 6.710 25.160 140.760 25.440 ;
        RECT 7.170 25.620 140.760 25.900 ;
        RECT 7.630 26.080 140.760 26.360 ;
        RECT 8.090 26.540 140.760 26.820 ;
        RECT 0.960 27.000 141.080 27.280 ;
        RECT 141.360 27.000 142.560 27.280 ;
  END
END dm_cascode_n_4x4x4x4x4_vb1s4_id_r2_d2

END LIBRARY
