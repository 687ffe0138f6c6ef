# mirror_nfet_2to4_3rows, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_nfet_2to4_3rows
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_nfet_2to4_3rows 0 0 ;
  SIZE 8.500 BY 16.840 ;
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
        RECT 3.435 5.165 3.935 5.445 ;
    END
  END D2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.335 4.325 4.835 4.605 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 4.050 0.180 4.450 0.480 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 8.375 0.535 ;
      RECT 0.125 0.535 0.535 16.305 ;
      RECT 7.965 0.535 8.375 16.305 ;
      RECT 2.860 2.035 3.190 2.205 ;
      RECT 4.160 2.035 4.490 2.205 ;
      RECT 5.460 2.035 5.790 2.205 ;
      RECT 6.760 2.035 7.090 2.205 ;
      RECT 2.550 2.450 2.720 3.460 ;
      RECT 3.330 2.450 3.500 3.460 ;
      RECT 3.850 2.450 4.020 3.460 ;
      RECT 4.630 2.450 4.800 3.460 ;
      RECT 5.150 2.450 5.320 3.460 ;
      RECT 5.930 2.450 6.100 3.460 ;
      RECT 6.450 2.450 6.620 3.460 ;
      RECT 7.230 2.450 7.400 3.460 ;
      RECT 2.510 5.605 7.440 6.015 ;
      RECT 2.860 7.255 3.190 7.425 ;
      RECT 4.160 7.255 4.490 7.425 ;
      RECT 5.460 7.255 5.790 7.425 ;
      RECT 6.760 7.255 7.090 7.425 ;
      RECT 2.550 7.670 2.720 8.680 ;
      RECT 3.330 7.670 3.500 8.680 ;
      RECT 3.850 7.670 4.020 8.680 ;
      RECT 4.630 7.670 4.800 8.680 ;
      RECT 5.150 7.670 5.320 8.680 ;
      RECT 5.930 7.670 6.100 8.680 ;
      RECT 6.450 7.670 6.620 8.680 ;
      RECT 7.230 7.670 7.400 8.680 ;
      RECT 2.510 10.825 7.440 11.235 ;
      RECT 2.860 12.475 3.190 12.645 ;
      RECT 4.160 12.475 4.490 12.645 ;
      RECT 5.460 12.475 5.790 12.645 ;
      RECT 6.760 12.475 7.090 12.645 ;
      RECT 2.550 12.890 2.720 13.900 ;
      RECT 3.330 12.890 3.500 13.900 ;
      RECT 3.850 12.890 4.020 13.900 ;
      RECT 4.630 12.890 4.800 13.900 ;
      RECT 5.150 12.890 5.320 13.900 ;
      RECT 5.930 12.890 6.100 13.900 ;
      RECT 6.450 12.890 6.620 13.900 ;
      RECT 7.230 12.890 7.400 13.900 ;
      RECT 0.125 16.305 8.375 16.715 ;
    LAYER met1 ;
      RECT 0.125 0.125 8.375 0.180 ;
      RECT 0.125 0.180 4.050 0.480 ;
      RECT 4.450 0.180 8.375 0.480 ;
      RECT 0.125 0.480 8.375 0.535 ;
      RECT 0.125 0.535 0.535 16.305 ;
      RECT 7.965 0.535 8.375 16.305 ;
      RECT 2.895 0.935 3.155 2.005 ;
      RECT 6.795 0.935 7.055 2.005 ;
      RECT 1.805 1.355 2.065 15.485 ;
      RECT 4.195 1.355 4.455 2.005 ;
      RECT 5.495 1.355 5.755 2.005 ;
      RECT 2.835 2.005 3.215 2.235 ;
      RECT 4.135 2.005 4.515 2.235 ;
      RECT 5.435 2.005 5.815 2.235 ;
      RECT 6.735 2.005 7.115 2.235 ;
      RECT 2.505 2.450 2.765 4.205 ;
      RECT 3.285 2.450 3.545 4.205 ;
      RECT 3.805 2.450 4.065 4.625 ;
      RECT 4.585 2.450 4.845 5.045 ;
      RECT 5.105 2.450 5.365 4.625 ;
      RECT 5.885 2.450 6.145 5.465 ;
      RECT 6.405 2.450 6.665 4.205 ;
      RECT 7.185 2.450 7.445 4.205 ;
      RECT 1.385 4.305 1.645 15.065 ;
      RECT 0.965 5.145 1.225 15.905 ;
      RECT 2.510 5.605 7.965 6.015 ;
      RECT 2.895 6.155 3.155 7.225 ;
      RECT 6.795 6.155 7.055 7.225 ;
      RECT 4.195 6.575 4.455 7.225 ;
      RECT 5.495 6.575 5.755 7.225 ;
      RECT 2.835 7.225 3.215 7.455 ;
      RECT 4.135 7.225 4.515 7.455 ;
      RECT 5.435 7.225 5.815 7.455 ;
      RECT 6.735 7.225 7.115 7.455 ;
      RECT 2.505 7.670 2.765 9.425 ;
      RECT 3.285 7.670 3.545 9.425 ;
      RECT 3.805 7.670 4.065 9.845 ;
      RECT 4.585 7.670 4.845 10.685 ;
      RECT 5.105 7.670 5.365 9.845 ;
      RECT 5.885 7.670 6.145 10.685 ;
      RECT 6.405 7.670 6.665 9.425 ;
      RECT 7.185 7.670 7.445 9.425 ;
      RECT 2.510 10.825 7.965 11.235 ;
      RECT 2.895 11.375 3.155 12.445 ;
      RECT 6.795 11.375 7.055 12.445 ;
      RECT 4.195 11.795 4.455 12.445 ;
      RECT 5.495 11.795 5.755 12.445 ;
      RECT 2.835 12.445 3.215 12.675 ;
      RECT 4.135 12.445 4.515 12.675 ;
      RECT 5.435 12.445 5.815 12.675 ;
      RECT 6.735 12.445 7.115 12.675 ;
      RECT 2.505 12.890 2.765 14.645 ;
      RECT 3.285 12.890 3.545 14.645 ;
      RECT 3.805 12.890 4.065 15.065 ;
      RECT 4.585 12.890 4.845 15.905 ;
      RECT 5.105 12.890 5.365 15.065 ;
      RECT 5.885 12.890 6.145 15.485 ;
      RECT 6.405 12.890 6.665 14.645 ;
      RECT 7.185 12.890 7.445 14.645 ;
      RECT 0.125 16.305 8.375 16.715 ;
    LAYER met2 ;
      RECT 0.130 0.955 7.440 1.235 ;
      RECT 1.735 1.375 2.535 1.655 ;
      RECT 3.035 1.375 7.440 1.655 ;
      RECT 0.130 3.905 7.440 4.185 ;
      RECT 7.440 3.915 7.475 4.175 ;
      RECT 1.315 4.325 4.335 4.605 ;
      RECT 4.835 4.325 7.440 4.605 ;
      RECT 1.735 4.745 7.440 5.025 ;
      RECT 0.895 5.165 3.435 5.445 ;
      RECT 3.935 5.165 7.440 5.445 ;
      RECT 0.130 6.175 7.440 6.455 ;
      RECT 1.735 6.595 7.440 6.875 ;
      RECT 0.130 9.125 7.440 9.405 ;
      RECT 7.440 9.135 7.475 9.395 ;
      RECT 1.315 9.545 7.440 9.825 ;
      RECT 1.735 9.965 7.440 10.245 ;
      RECT 0.895 10.385 7.440 10.665 ;
      RECT 0.130 11.395 7.440 11.675 ;
      RECT 1.735 11.815 7.440 12.095 ;
      RECT 0.130 14.345 7.440 14.625 ;
      RECT 7.440 14.355 7.475 14.615 ;
      RECT 1.315 14.765 7.440 15.045 ;
      RECT 1.735 15.185 7.440 15.465 ;
      RECT 0.895 15.605 7.440 15.885 ;
  END
END mirror_nfet_2to4_3rows

END LIBRARY
