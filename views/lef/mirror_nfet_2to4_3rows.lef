# mirror_nfet_2to4_3rows, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_nfet_2to4_3rows
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_nfet_2to4_3rows 0 0 ;
  SIZE 8.500 BY 17.580 ;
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
      RECT 0.125 0.535 0.535 17.045 ;
      RECT 7.965 0.535 8.375 17.045 ;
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
      RECT 2.510 5.785 7.440 6.195 ;
      RECT 2.860 7.625 3.190 7.795 ;
      RECT 4.160 7.625 4.490 7.795 ;
      RECT 5.460 7.625 5.790 7.795 ;
      RECT 6.760 7.625 7.090 7.795 ;
      RECT 2.550 8.040 2.720 9.050 ;
      RECT 3.330 8.040 3.500 9.050 ;
      RECT 3.850 8.040 4.020 9.050 ;
      RECT 4.630 8.040 4.800 9.050 ;
      RECT 5.150 8.040 5.320 9.050 ;
      RECT 5.930 8.040 6.100 9.050 ;
      RECT 6.450 8.040 6.620 9.050 ;
      RECT 7.230 8.040 7.400 9.050 ;
      RECT 2.510 11.375 7.440 11.785 ;
      RECT 2.860 13.215 3.190 13.385 ;
      RECT 4.160 13.215 4.490 13.385 ;
      RECT 5.460 13.215 5.790 13.385 ;
      RECT 6.760 13.215 7.090 13.385 ;
      RECT 2.550 13.630 2.720 14.640 ;
      RECT 3.330 13.630 3.500 14.640 ;
      RECT 3.850 13.630 4.020 14.640 ;
      RECT 4.630 13.630 4.800 14.640 ;
      RECT 5.150 13.630 5.320 14.640 ;
      RECT 5.930 13.630 6.100 14.640 ;
      RECT 6.450 13.630 6.620 14.640 ;
      RECT 7.230 13.630 7.400 14.640 ;
      RECT 0.125 17.045 8.375 17.455 ;
    LAYER met1 ;
      RECT 0.125 0.125 8.375 0.180 ;
      RECT 0.125 0.180 4.050 0.480 ;
      RECT 4.450 0.180 8.375 0.480 ;
      RECT 0.125 0.480 8.375 0.535 ;
      RECT 0.125 0.535 0.535 17.045 ;
      RECT 7.965 0.535 8.375 17.045 ;
      RECT 2.895 0.935 3.155 2.005 ;
      RECT 6.795 0.935 7.055 2.005 ;
      RECT 1.805 1.355 2.065 16.225 ;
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
      RECT 1.385 4.305 1.645 15.805 ;
      RECT 0.965 5.145 1.225 16.645 ;
      RECT 2.510 5.785 7.965 6.195 ;
      RECT 2.895 6.525 3.155 7.595 ;
      RECT 6.795 6.525 7.055 7.595 ;
      RECT 4.195 6.945 4.455 7.595 ;
      RECT 5.495 6.945 5.755 7.595 ;
      RECT 2.835 7.595 3.215 7.825 ;
      RECT 4.135 7.595 4.515 7.825 ;
      RECT 5.435 7.595 5.815 7.825 ;
      RECT 6.735 7.595 7.115 7.825 ;
      RECT 2.505 8.040 2.765 9.795 ;
      RECT 3.285 8.040 3.545 9.795 ;
      RECT 3.805 8.040 4.065 10.215 ;
      RECT 4.585 8.040 4.845 11.055 ;
      RECT 5.105 8.040 5.365 10.215 ;
      RECT 5.885 8.040 6.145 11.055 ;
      RECT 6.405 8.040 6.665 9.795 ;
      RECT 7.185 8.040 7.445 9.795 ;
      RECT 2.510 11.375 7.965 11.785 ;
      RECT 2.895 12.115 3.155 13.185 ;
      RECT 6.795 12.115 7.055 13.185 ;
      RECT 4.195 12.535 4.455 13.185 ;
      RECT 5.495 12.535 5.755 13.185 ;
      RECT 2.835 13.185 3.215 13.415 ;
      RECT 4.135 13.185 4.515 13.415 ;
      RECT 5.435 13.185 5.815 13.415 ;
      RECT 6.735 13.185 7.115 13.415 ;
      RECT 2.505 13.630 2.765 15.385 ;
      RECT 3.285 13.630 3.545 15.385 ;
      RECT 3.805 13.630 4.065 15.805 ;
      RECT 4.585 13.630 4.845 16.645 ;
      RECT 5.105 13.630 5.365 15.805 ;
      RECT 5.885 13.630 6.145 16.225 ;
      RECT 6.405 13.630 6.665 15.385 ;
      RECT 7.185 13.630 7.445 15.385 ;
      RECT 0.125 17.045 8.375 17.455 ;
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
      RECT 0.130 6.545 7.440 6.825 ;
      RECT 1.735 6.965 7.440 7.245 ;
      RECT 0.130 9.495 7.440 9.775 ;
      RECT 7.440 9.505 7.475 9.765 ;
      RECT 1.315 9.915 7.440 10.195 ;
      RECT 1.735 10.335 7.440 10.615 ;
      RECT 0.895 10.755 7.440 11.035 ;
      RECT 0.130 12.135 7.440 12.415 ;
      RECT 1.735 12.555 7.440 12.835 ;
      RECT 0.130 15.085 7.440 15.365 ;
      RECT 7.440 15.095 7.475 15.355 ;
      RECT 1.315 15.505 7.440 15.785 ;
      RECT 1.735 15.925 7.440 16.205 ;
      RECT 0.895 16.345 7.440 16.625 ;
  END
END mirror_nfet_2to4_3rows

END LIBRARY
