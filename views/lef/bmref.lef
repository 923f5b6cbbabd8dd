# bmref: LEF abstract, written by lib/views.tcl from the plan that block/bmref.tcl draws (make).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bmref
  CLASS BLOCK ;
  FOREIGN bmref 0 0 ;
  ORIGIN 0 0 ;
  SIZE 198.720 BY 115.000 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 102.875 114.670 103.205 115.000 ;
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
        RECT 197.635 114.670 197.965 115.000 ;
    END
  END VSSU
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 198.720 115.000 ;
      LAYER met1 ;
        RECT 0.000 0.000 198.720 115.000 ;
      LAYER via ;
        RECT 0.000 0.000 198.720 115.000 ;
      LAYER met2 ;
        RECT 0.000 0.000 198.720 115.000 ;
      LAYER via2 ;
        RECT 0.000 0.000 198.720 115.000 ;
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
        RECT 184.755 15.015 185.085 15.345 ;
        RECT 185.675 15.475 186.005 15.805 ;
        RECT 181.075 16.395 181.405 16.725 ;
        RECT 181.815 16.855 182.505 17.185 ;
        RECT 181.075 28.355 181.405 28.685 ;
        RECT 181.075 27.435 181.405 27.765 ;
        RECT 181.075 26.515 181.405 26.845 ;
        RECT 181.815 20.535 182.505 20.865 ;
        RECT 104.255 70.675 104.585 71.005 ;
        RECT 105.175 70.215 105.505 70.545 ;
        RECT 106.095 69.755 106.425 70.085 ;
        RECT 107.015 69.295 107.345 69.625 ;
        RECT 107.935 68.835 108.265 69.165 ;
        RECT 108.855 68.375 109.185 68.705 ;
        RECT 102.350 67.915 103.730 68.245 ;
        RECT 102.350 64.235 103.730 64.565 ;
        RECT 194.875 68.375 195.205 68.705 ;
        RECT 193.955 67.915 194.285 68.245 ;
        RECT 192.115 67.455 192.445 67.785 ;
        RECT 193.035 66.995 193.365 67.325 ;
        RECT 192.115 64.695 192.445 65.025 ;
        RECT 193.955 83.095 194.285 83.425 ;
        RECT 194.875 83.555 195.205 83.885 ;
        RECT 197.635 84.015 197.965 84.345 ;
        RECT 195.795 95.515 196.125 95.845 ;
        RECT 196.715 95.975 197.045 96.305 ;
        RECT 197.635 96.435 197.965 96.765 ;
        RECT 183.375 21.455 183.705 21.785 ;
        RECT 182.160 21.455 183.705 21.785 ;
        RECT 129.490 56.980 130.870 58.940 ;
        RECT 181.815 56.980 182.505 58.940 ;
        RECT 192.115 56.980 192.445 58.940 ;
        RECT 135.075 59.175 135.405 59.505 ;
        RECT 107.935 59.175 108.265 59.505 ;
        RECT 135.995 59.635 136.325 59.965 ;
        RECT 108.855 59.635 109.185 59.965 ;
        RECT 196.715 59.635 197.045 59.965 ;
        RECT 136.915 60.095 137.245 60.425 ;
        RECT 105.175 60.095 105.505 60.425 ;
        RECT 195.795 60.095 196.125 60.425 ;
        RECT 184.755 60.555 185.085 60.885 ;
        RECT 106.095 60.555 106.425 60.885 ;
        RECT 185.675 61.015 186.005 61.345 ;
        RECT 193.035 61.015 193.365 61.345 ;
        RECT 104.255 61.475 104.585 61.805 ;
        RECT 193.955 61.475 194.285 61.805 ;
        RECT 107.015 61.935 107.345 62.265 ;
        RECT 194.875 61.935 195.205 62.265 ;
        RECT 135.075 47.215 135.405 59.505 ;
        RECT 135.995 47.675 136.325 59.965 ;
        RECT 131.395 0.330 131.725 48.465 ;
        RECT 132.315 0.330 132.645 48.925 ;
        RECT 133.235 0.330 133.565 49.385 ;
        RECT 134.155 0.330 134.485 49.845 ;
        RECT 136.915 49.975 137.245 60.425 ;
        RECT 129.490 0.330 130.870 58.125 ;
        RECT 184.755 15.015 185.085 60.885 ;
        RECT 185.675 15.475 186.005 61.345 ;
        RECT 181.075 16.395 181.405 28.685 ;
        RECT 181.815 16.855 182.505 58.125 ;
        RECT 104.255 61.475 104.585 71.005 ;
        RECT 105.175 60.095 105.505 70.545 ;
        RECT 106.095 60.555 106.425 70.085 ;
        RECT 107.015 61.935 107.345 69.625 ;
        RECT 107.935 59.175 108.265 69.165 ;
        RECT 108.855 59.635 109.185 68.705 ;
        RECT 102.350 64.235 103.730 114.670 ;
        RECT 194.875 61.935 195.205 83.885 ;
        RECT 193.955 61.475 194.285 83.425 ;
        RECT 192.115 57.795 192.445 67.785 ;
        RECT 193.035 61.015 193.365 67.325 ;
        RECT 197.635 84.015 197.965 114.670 ;
        RECT 195.795 60.095 196.125 95.845 ;
        RECT 196.715 59.635 197.045 96.305 ;
  END
END bmref

END LIBRARY
