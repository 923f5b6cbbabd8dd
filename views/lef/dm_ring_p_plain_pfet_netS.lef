# dm_ring_p_plain_pfet_netS: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_ring_p_plain_pfet_netS
  CLASS BLOCK ;
  FOREIGN dm_ring_p_plain_pfet_netS 0 0 ;
  ORIGIN 0 0 ;
  SIZE 8.280 BY 10.120 ;
  PIN S
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 1.700 7.220 1.980 7.500 ;
    END
  END S
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.000 7.680 4.280 7.960 ;
    END
  END G
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.840 8.140 6.120 8.420 ;
    END
  END D
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 8.280 10.120 ;
      LAYER met1 ;
        RECT 0.000 0.000 8.280 10.120 ;
      LAYER via ;
        RECT 0.000 0.000 8.280 10.120 ;
      LAYER met2 ;
        RECT 0.500 7.220 1.700 7.500 ;
        RECT 1.650 7.220 1.700 7.500 ;
        RECT 1.980 7.220 2.030 7.500 ;
        RECT 3.790 7.680 4.000 7.960 ;
        RECT 6.120 8.140 6.310 8.420 ;
        RECT 1.710 7.230 1.970 7.490 ;
        RECT 3.850 7.690 4.110 7.950 ;
        RECT 5.990 8.150 6.250 8.410 ;
  END
END dm_ring_p_plain_pfet_netS

END LIBRARY
