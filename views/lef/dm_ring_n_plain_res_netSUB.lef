# dm_ring_n_plain_res_netSUB: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_ring_n_plain_res_netSUB
  CLASS BLOCK ;
  FOREIGN dm_ring_n_plain_res_netSUB 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.520 BY 16.560 ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.620 2.160 2.900 2.440 ;
    END
  END A
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.620 14.120 2.900 14.400 ;
    END
  END B
  PIN SUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 2.160 8.140 2.440 8.420 ;
    END
  END SUB
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 5.520 16.560 ;
      LAYER met1 ;
        RECT 0.000 0.000 5.520 16.560 ;
      LAYER via ;
        RECT 0.000 0.000 5.520 16.560 ;
      LAYER met2 ;
        RECT 0.960 8.140 2.160 8.420 ;
        RECT 2.570 2.160 2.620 2.440 ;
        RECT 2.900 2.160 2.950 2.440 ;
        RECT 2.570 14.120 2.620 14.400 ;
        RECT 2.900 14.120 2.950 14.400 ;
        RECT 2.110 8.140 2.160 8.420 ;
        RECT 2.440 8.140 2.490 8.420 ;
        RECT 2.630 2.170 2.890 2.430 ;
        RECT 2.630 14.130 2.890 14.390 ;
  END
END dm_ring_n_plain_res_netSUB

END LIBRARY
