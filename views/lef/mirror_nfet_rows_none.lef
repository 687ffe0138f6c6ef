# mirror_nfet_rows_none, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_nfet_rows_none
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_nfet_rows_none 0 0 ;
  SIZE 7.100 BY 10.460 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.535 1.375 3.035 1.655 ;
    END
  END G
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.435 4.165 3.935 4.445 ;
    END
  END D2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.335 3.745 4.835 4.025 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 3.350 0.180 3.750 0.480 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 6.975 0.535 ;
      RECT 2.685 2.035 3.015 2.205 ;
      RECT 3.635 2.035 3.965 2.205 ;
      RECT 4.585 2.035 4.915 2.205 ;
      RECT 5.535 2.035 5.865 2.205 ;
      RECT 2.550 2.500 2.720 2.830 ;
      RECT 2.980 2.500 3.150 2.830 ;
      RECT 3.500 2.500 3.670 2.830 ;
      RECT 3.930 2.500 4.100 2.830 ;
      RECT 4.450 2.500 4.620 2.830 ;
      RECT 4.880 2.500 5.050 2.830 ;
      RECT 5.400 2.500 5.570 2.830 ;
      RECT 5.830 2.500 6.000 2.830 ;
      RECT 2.510 5.025 6.040 5.435 ;
      RECT 2.685 6.675 3.015 6.845 ;
      RECT 3.635 6.675 3.965 6.845 ;
      RECT 4.585 6.675 4.915 6.845 ;
      RECT 5.535 6.675 5.865 6.845 ;
      RECT 2.550 7.140 2.720 7.470 ;
      RECT 2.980 7.140 3.150 7.470 ;
      RECT 3.500 7.140 3.670 7.470 ;
      RECT 3.930 7.140 4.100 7.470 ;
      RECT 4.450 7.140 4.620 7.470 ;
      RECT 4.880 7.140 5.050 7.470 ;
      RECT 5.400 7.140 5.570 7.470 ;
      RECT 5.830 7.140 6.000 7.470 ;
      RECT 0.125 9.925 6.975 10.335 ;
    LAYER met1 ;
      RECT 0.125 0.125 6.975 0.180 ;
      RECT 0.125 0.180 3.350 0.480 ;
      RECT 3.750 0.180 6.975 0.480 ;
      RECT 0.125 0.480 6.975 0.535 ;
      RECT 0.125 0.535 0.535 9.925 ;
      RECT 6.565 0.535 6.975 9.925 ;
      RECT 2.720 0.935 2.980 2.005 ;
      RECT 5.570 0.935 5.830 2.005 ;
      RECT 1.805 1.355 2.065 9.525 ;
      RECT 3.670 1.355 3.930 2.005 ;
      RECT 4.620 1.355 4.880 2.005 ;
      RECT 2.660 2.005 3.040 2.235 ;
      RECT 3.610 2.005 3.990 2.235 ;
      RECT 4.560 2.005 4.940 2.235 ;
      RECT 5.510 2.005 5.890 2.235 ;
      RECT 2.505 2.520 2.765 3.625 ;
      RECT 2.935 2.520 3.195 3.625 ;
      RECT 3.455 2.520 3.715 4.045 ;
      RECT 3.885 2.520 4.145 4.465 ;
      RECT 4.405 2.520 4.665 4.045 ;
      RECT 4.835 2.520 5.095 4.885 ;
      RECT 5.355 2.520 5.615 3.625 ;
      RECT 5.785 2.520 6.045 3.625 ;
      RECT 1.385 3.725 1.645 8.685 ;
      RECT 0.965 4.145 1.225 9.105 ;
      RECT 2.510 5.025 6.565 5.435 ;
      RECT 2.720 5.575 2.980 6.645 ;
      RECT 4.620 5.575 4.880 6.645 ;
      RECT 5.570 5.575 5.830 6.645 ;
      RECT 3.670 5.995 3.930 6.645 ;
      RECT 2.660 6.645 3.040 6.875 ;
      RECT 3.610 6.645 3.990 6.875 ;
      RECT 4.560 6.645 4.940 6.875 ;
      RECT 5.510 6.645 5.890 6.875 ;
      RECT 2.505 7.160 2.765 8.265 ;
      RECT 2.935 7.160 3.195 8.265 ;
      RECT 3.455 7.160 3.715 8.685 ;
      RECT 3.885 7.160 4.145 9.105 ;
      RECT 4.405 7.160 4.665 8.265 ;
      RECT 4.835 7.160 5.095 8.265 ;
      RECT 5.355 7.160 5.615 8.265 ;
      RECT 5.785 7.160 6.045 8.265 ;
      RECT 0.125 9.925 6.975 10.335 ;
    LAYER met2 ;
      RECT 0.130 0.955 6.040 1.235 ;
      RECT 1.735 1.375 2.535 1.655 ;
      RECT 3.035 1.375 6.040 1.655 ;
      RECT 0.130 3.325 6.040 3.605 ;
      RECT 6.040 3.335 6.075 3.595 ;
      RECT 1.315 3.745 4.335 4.025 ;
      RECT 4.835 3.745 6.040 4.025 ;
      RECT 0.895 4.165 3.435 4.445 ;
      RECT 3.935 4.165 6.040 4.445 ;
      RECT 1.735 4.585 6.040 4.865 ;
      RECT 0.130 5.595 6.040 5.875 ;
      RECT 1.735 6.015 6.040 6.295 ;
      RECT 0.130 7.965 6.040 8.245 ;
      RECT 6.040 7.975 6.075 8.235 ;
      RECT 1.315 8.385 6.040 8.665 ;
      RECT 0.895 8.805 6.040 9.085 ;
      RECT 1.735 9.225 6.040 9.505 ;
  END
END mirror_nfet_rows_none

END LIBRARY
