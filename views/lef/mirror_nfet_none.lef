# mirror_nfet_none, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_nfet_none
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_nfet_none 0 0 ;
  SIZE 11.470 BY 6.400 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.695 1.375 2.195 1.655 ;
    END
  END G
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.595 4.745 3.095 5.025 ;
    END
  END D2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.495 4.325 3.995 4.605 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 5.535 0.180 5.935 0.480 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 11.345 0.535 ;
      RECT 1.930 2.035 2.260 2.205 ;
      RECT 3.230 2.035 3.560 2.205 ;
      RECT 4.530 2.035 4.860 2.205 ;
      RECT 5.830 2.035 6.160 2.205 ;
      RECT 7.130 2.035 7.460 2.205 ;
      RECT 8.430 2.035 8.760 2.205 ;
      RECT 9.730 2.035 10.060 2.205 ;
      RECT 1.620 2.450 1.790 3.460 ;
      RECT 2.400 2.450 2.570 3.460 ;
      RECT 2.920 2.450 3.090 3.460 ;
      RECT 3.700 2.450 3.870 3.460 ;
      RECT 4.220 2.450 4.390 3.460 ;
      RECT 5.000 2.450 5.170 3.460 ;
      RECT 5.520 2.450 5.690 3.460 ;
      RECT 6.300 2.450 6.470 3.460 ;
      RECT 6.820 2.450 6.990 3.460 ;
      RECT 7.600 2.450 7.770 3.460 ;
      RECT 8.120 2.450 8.290 3.460 ;
      RECT 8.900 2.450 9.070 3.460 ;
      RECT 9.420 2.450 9.590 3.460 ;
      RECT 10.200 2.450 10.370 3.460 ;
      RECT 0.125 5.865 11.345 6.275 ;
    LAYER met1 ;
      RECT 0.125 0.125 11.345 0.180 ;
      RECT 0.125 0.180 5.535 0.480 ;
      RECT 5.935 0.180 11.345 0.480 ;
      RECT 0.125 0.480 11.345 0.535 ;
      RECT 0.125 0.535 0.535 5.865 ;
      RECT 10.935 0.535 11.345 6.275 ;
      RECT 1.965 0.935 2.225 2.005 ;
      RECT 9.765 0.935 10.025 2.005 ;
      RECT 0.965 1.355 1.225 5.465 ;
      RECT 3.265 1.355 3.525 2.005 ;
      RECT 4.565 1.355 4.825 2.005 ;
      RECT 5.865 1.355 6.125 2.005 ;
      RECT 7.165 1.355 7.425 2.005 ;
      RECT 8.465 1.355 8.725 2.005 ;
      RECT 1.905 2.005 2.285 2.235 ;
      RECT 3.205 2.005 3.585 2.235 ;
      RECT 4.505 2.005 4.885 2.235 ;
      RECT 5.805 2.005 6.185 2.235 ;
      RECT 7.105 2.005 7.485 2.235 ;
      RECT 8.405 2.005 8.785 2.235 ;
      RECT 9.705 2.005 10.085 2.235 ;
      RECT 1.575 2.450 1.835 4.205 ;
      RECT 2.355 2.450 2.615 4.205 ;
      RECT 2.875 2.450 3.135 4.625 ;
      RECT 3.655 2.450 3.915 5.045 ;
      RECT 4.175 2.450 4.435 4.625 ;
      RECT 4.955 2.450 5.215 5.045 ;
      RECT 5.475 2.450 5.735 4.625 ;
      RECT 6.255 2.450 6.515 5.465 ;
      RECT 6.775 2.450 7.035 4.625 ;
      RECT 7.555 2.450 7.815 5.045 ;
      RECT 8.075 2.450 8.335 4.625 ;
      RECT 8.855 2.450 9.115 5.045 ;
      RECT 9.375 2.450 9.635 4.205 ;
      RECT 10.155 2.450 10.415 4.205 ;
      RECT 0.125 5.865 10.935 6.275 ;
    LAYER met2 ;
      RECT 0.130 0.955 10.410 1.235 ;
      RECT 0.895 1.375 1.695 1.655 ;
      RECT 2.195 1.375 10.410 1.655 ;
      RECT 0.130 3.905 10.410 4.185 ;
      RECT 10.410 3.915 10.445 4.175 ;
      RECT 1.580 4.325 3.495 4.605 ;
      RECT 3.995 4.325 10.410 4.605 ;
      RECT 1.580 4.745 2.595 5.025 ;
      RECT 3.095 4.745 10.410 5.025 ;
      RECT 0.895 5.165 10.410 5.445 ;
  END
END mirror_nfet_none

END LIBRARY
