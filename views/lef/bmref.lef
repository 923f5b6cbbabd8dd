# bmref: LEF abstract, written by lib/views.tcl from the plan that block/bmref.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bmref
  CLASS BLOCK ;
  FOREIGN bmref 0 0 ;
  ORIGIN 0 0 ;
  SIZE 159.620 BY 132.020 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 102.875 131.690 103.205 132.020 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 130.015 0.000 130.345 0.330 ;
    END
  END VSS
  PIN IOUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 131.395 0.000 131.725 0.330 ;
    END
  END IOUT1
  PIN IOUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 132.315 0.000 132.645 0.330 ;
    END
  END IOUT2
  PIN IOUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 133.235 0.000 133.565 0.330 ;
    END
  END IOUT3
  PIN IOUT4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 134.155 0.000 134.485 0.330 ;
    END
  END IOUT4
  PIN VSSU
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 148.875 0.000 149.205 0.330 ;
    END
  END VSSU
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 159.620 132.020 ;
      LAYER met1 ;
        RECT 0.000 0.000 159.620 132.020 ;
      LAYER via ;
        RECT 0.000 0.000 159.620 132.020 ;
      LAYER met2 ;
        RECT 0.000 0.000 159.620 132.020 ;
      LAYER via2 ;
        RECT 0.000 0.000 159.620 132.020 ;
      LAYER met3 ;
        RECT 135.075 47.215 135.405 47.545 ;
        RECT 135.995 47.675 136.325 48.005 ;
        RECT 131.395 48.135 131.725 48.465 ;
        RECT 132.315 48.595 132.645 48.925 ;
        RECT 133.235 49.055 133.565 49.385 ;
        RECT 134.155 49.515 134.485 49.845 ;
        RECT 136.915 49.975 137.245 50.305 ;
        RECT 129.490 50.435 130.870 50.765 ;
        RECT 129.490 54.575 130.870 54.905 ;
        RECT 147.035 39.395 147.365 39.725 ;
        RECT 147.955 39.855 148.285 40.185 ;
        RECT 148.875 40.315 149.205 40.645 ;
        RECT 149.795 51.815 150.125 52.145 ;
        RECT 150.715 52.275 151.045 52.605 ;
        RECT 148.875 52.735 149.205 53.065 ;
        RECT 104.255 106.555 104.585 106.885 ;
        RECT 105.175 107.015 105.505 107.345 ;
        RECT 106.095 107.475 106.425 107.805 ;
        RECT 107.015 107.935 107.345 108.265 ;
        RECT 107.935 108.395 108.265 108.725 ;
        RECT 108.855 108.855 109.185 109.185 ;
        RECT 102.350 109.315 103.730 109.645 ;
        RECT 102.350 112.995 103.730 113.325 ;
        RECT 157.615 77.575 157.945 77.905 ;
        RECT 158.535 78.035 158.865 78.365 ;
        RECT 153.935 78.955 154.265 79.285 ;
        RECT 154.675 79.415 155.365 79.745 ;
        RECT 153.935 90.915 154.265 91.245 ;
        RECT 153.935 89.995 154.265 90.325 ;
        RECT 153.935 89.075 154.265 89.405 ;
        RECT 154.675 83.095 155.365 83.425 ;
        RECT 84.475 124.495 84.805 124.825 ;
        RECT 83.555 124.035 83.885 124.365 ;
        RECT 80.960 123.575 81.880 123.905 ;
        RECT 82.635 123.115 82.965 123.445 ;
        RECT 80.960 120.815 81.880 121.145 ;
        RECT 156.235 78.495 156.565 78.825 ;
        RECT 155.020 78.495 156.565 78.825 ;
        RECT 129.490 56.980 130.870 58.940 ;
        RECT 154.675 56.980 155.365 58.940 ;
        RECT 135.075 59.175 135.405 59.505 ;
        RECT 107.935 59.175 108.265 59.505 ;
        RECT 135.995 59.635 136.325 59.965 ;
        RECT 108.855 59.635 109.185 59.965 ;
        RECT 150.715 59.635 151.045 59.965 ;
        RECT 136.915 60.095 137.245 60.425 ;
        RECT 105.175 60.095 105.505 60.425 ;
        RECT 149.795 60.095 150.125 60.425 ;
        RECT 104.255 60.555 104.585 60.885 ;
        RECT 147.035 60.555 147.365 60.885 ;
        RECT 107.015 61.015 107.345 61.345 ;
        RECT 147.955 61.015 148.285 61.345 ;
        RECT 154.675 114.480 155.365 116.440 ;
        RECT 80.960 114.480 81.880 116.440 ;
        RECT 106.095 116.675 106.425 117.005 ;
        RECT 157.615 116.675 157.945 117.005 ;
        RECT 158.535 117.135 158.865 117.465 ;
        RECT 82.635 117.135 82.965 117.465 ;
        RECT 107.015 117.595 107.345 117.925 ;
        RECT 84.475 117.595 84.805 117.925 ;
        RECT 104.255 118.055 104.585 118.385 ;
        RECT 83.555 118.055 83.885 118.385 ;
        RECT 135.075 47.215 135.405 59.505 ;
        RECT 135.995 47.675 136.325 59.965 ;
        RECT 131.395 0.330 131.725 48.465 ;
        RECT 132.315 0.330 132.645 48.925 ;
        RECT 133.235 0.330 133.565 49.385 ;
        RECT 134.155 0.330 134.485 49.845 ;
        RECT 136.915 49.975 137.245 60.425 ;
        RECT 129.490 0.330 130.870 58.125 ;
        RECT 147.035 39.395 147.365 60.885 ;
        RECT 147.955 39.855 148.285 61.345 ;
        RECT 148.875 0.330 149.205 53.065 ;
        RECT 149.795 51.815 150.125 60.425 ;
        RECT 150.715 52.275 151.045 59.965 ;
        RECT 104.255 60.555 104.585 118.385 ;
        RECT 105.175 60.095 105.505 107.345 ;
        RECT 106.095 107.475 106.425 117.005 ;
        RECT 107.015 61.015 107.345 117.925 ;
        RECT 107.935 59.175 108.265 108.725 ;
        RECT 108.855 59.635 109.185 109.185 ;
        RECT 102.350 109.315 103.730 131.690 ;
        RECT 157.615 77.575 157.945 117.005 ;
        RECT 158.535 78.035 158.865 117.465 ;
        RECT 153.935 78.955 154.265 91.245 ;
        RECT 154.675 57.795 155.365 115.625 ;
        RECT 84.475 117.595 84.805 124.825 ;
        RECT 83.555 118.055 83.885 124.365 ;
        RECT 80.960 115.295 81.880 123.905 ;
        RECT 82.635 117.135 82.965 123.445 ;
  END
END bmref

END LIBRARY
