# dm_ring_n_plain_nfet_netS: LEF abstract, written by lib/views.tcl from the plan that lib/magic.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dm_ring_n_plain_nfet_netS
  CLASS BLOCK ;
  FOREIGN dm_ring_n_plain_nfet_netS 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.200 BY 11.040 ;
  PIN S
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 2.160 7.680 2.440 7.960 ;
    END
  END S
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.460 8.140 4.740 8.420 ;
    END
  END G
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.300 8.600 6.580 8.880 ;
    END
  END D
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 9.200 11.040 ;
      LAYER met1 ;
        RECT 0.000 0.000 9.200 11.040 ;
      LAYER via ;
        RECT 0.000 0.000 9.200 11.040 ;
      LAYER met2 ;
        RECT 0.960 7.680 2.160 7.960 ;
        RECT 2.110 7.680 2.160 7.960 ;
        RECT 2.440 7.680 2.490 7.960 ;
        RECT 4.250 8.140 4.460 8.420 ;
        RECT 6.580 8.600 6.770 8.880 ;
        RECT 2.170 7.690 2.430 7.950 ;
        RECT 4.310 8.150 4.570 8.410 ;
        RECT 6.450 8.610 6.710 8.870 ;
  END
END dm_ring_n_plain_nfet_netS

END LIBRARY
