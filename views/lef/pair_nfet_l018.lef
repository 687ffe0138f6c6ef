# pair_nfet_l018, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_nfet_l018
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_nfet_l018 0 0 ;
  SIZE 9.050 BY 4.010 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.375 1.445 3.875 1.725 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.175 2.285 5.675 2.565 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.475 0.985 2.975 1.265 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.075 2.745 6.575 3.025 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.275 1.865 4.775 2.145 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 4.275 0.000 4.775 0.500 ;
      LAYER met3 ;
        RECT 4.275 3.510 4.775 4.010 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.130 8.925 0.540 ;
      RECT 0.125 0.540 0.535 3.470 ;
      RECT 8.515 0.540 8.925 3.880 ;
      RECT 1.100 0.960 1.455 1.290 ;
      RECT 7.595 0.960 7.950 1.290 ;
      RECT 1.710 1.040 2.040 1.210 ;
      RECT 4.130 1.040 4.460 1.210 ;
      RECT 5.570 1.040 6.360 1.210 ;
      RECT 1.100 1.290 1.270 2.720 ;
      RECT 7.780 1.290 7.950 2.720 ;
      RECT 1.560 1.840 1.730 2.170 ;
      RECT 2.020 1.840 2.190 2.170 ;
      RECT 2.540 1.840 2.710 2.170 ;
      RECT 3.000 1.840 3.170 2.170 ;
      RECT 3.460 1.840 3.630 2.170 ;
      RECT 3.980 1.840 4.150 2.170 ;
      RECT 4.440 1.840 4.610 2.170 ;
      RECT 4.900 1.840 5.070 2.170 ;
      RECT 5.420 1.840 5.590 2.170 ;
      RECT 5.880 1.840 6.050 2.170 ;
      RECT 6.340 1.840 6.510 2.170 ;
      RECT 6.860 1.840 7.030 2.170 ;
      RECT 7.320 1.840 7.490 2.170 ;
      RECT 1.100 2.720 1.455 3.050 ;
      RECT 7.595 2.720 7.950 3.050 ;
      RECT 2.690 2.800 3.480 2.970 ;
      RECT 4.590 2.800 4.920 2.970 ;
      RECT 7.010 2.800 7.340 2.970 ;
      RECT 0.125 3.470 8.515 3.880 ;
    LAYER met1 ;
      RECT 0.125 0.130 8.925 0.540 ;
      RECT 0.125 0.540 0.535 3.470 ;
      RECT 8.515 0.540 8.925 3.880 ;
      RECT 1.730 0.965 2.020 1.285 ;
      RECT 4.150 0.965 4.440 1.285 ;
      RECT 5.590 0.965 6.340 1.285 ;
      RECT 1.055 1.425 1.315 2.585 ;
      RECT 1.515 1.425 1.775 2.585 ;
      RECT 1.975 1.425 2.235 2.585 ;
      RECT 2.495 1.425 2.755 2.585 ;
      RECT 2.955 1.425 3.215 2.585 ;
      RECT 3.415 1.425 3.675 2.585 ;
      RECT 3.935 1.425 4.195 2.585 ;
      RECT 4.395 1.425 4.655 2.585 ;
      RECT 4.855 1.425 5.115 2.585 ;
      RECT 5.375 1.425 5.635 2.585 ;
      RECT 5.835 1.425 6.095 2.585 ;
      RECT 6.295 1.425 6.555 2.585 ;
      RECT 6.815 1.425 7.075 2.585 ;
      RECT 7.275 1.425 7.535 2.585 ;
      RECT 7.735 1.425 7.995 2.585 ;
      RECT 2.710 2.725 3.460 3.045 ;
      RECT 4.610 2.725 4.900 3.045 ;
      RECT 7.030 2.725 7.320 3.045 ;
      RECT 0.125 3.470 8.515 3.880 ;
    LAYER met2 ;
      RECT 4.275 0.195 4.775 0.475 ;
      RECT 1.060 0.985 2.475 1.265 ;
      RECT 2.975 0.985 7.990 1.265 ;
      RECT 1.060 1.445 3.375 1.725 ;
      RECT 3.875 1.445 7.990 1.725 ;
      RECT 1.060 1.865 4.275 2.145 ;
      RECT 4.775 1.865 7.990 2.145 ;
      RECT 1.025 1.875 1.060 2.135 ;
      RECT 7.990 1.875 8.025 2.135 ;
      RECT 1.060 2.285 5.175 2.565 ;
      RECT 5.675 2.285 7.990 2.565 ;
      RECT 1.060 2.745 6.075 3.025 ;
      RECT 6.575 2.745 7.990 3.025 ;
      RECT 4.275 3.535 4.775 3.815 ;
  END
END pair_nfet_l018

END LIBRARY
