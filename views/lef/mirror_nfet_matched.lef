# mirror_nfet_matched, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_nfet_matched
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_nfet_matched 0 0 ;
  SIZE 37.140 BY 19.300 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.375 1.375 3.875 1.655 ;
    END
  END G
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.275 8.165 4.775 8.445 ;
    END
  END D2
  PIN D3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.175 7.745 5.675 8.025 ;
    END
  END D3
  PIN D4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.075 8.585 6.575 8.865 ;
    END
  END D4
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.975 7.325 7.475 7.605 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 18.370 0.180 18.770 0.480 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 37.015 0.535 ;
      RECT 0.125 0.535 0.535 18.765 ;
      RECT 36.605 0.535 37.015 19.175 ;
      RECT 4.700 2.035 5.030 2.205 ;
      RECT 8.000 2.035 8.330 2.205 ;
      RECT 11.300 2.035 11.630 2.205 ;
      RECT 14.600 2.035 14.930 2.205 ;
      RECT 17.900 2.035 18.230 2.205 ;
      RECT 21.200 2.035 21.530 2.205 ;
      RECT 24.500 2.035 24.830 2.205 ;
      RECT 27.800 2.035 28.130 2.205 ;
      RECT 31.100 2.035 31.430 2.205 ;
      RECT 34.400 2.035 34.730 2.205 ;
      RECT 3.390 2.590 3.560 6.320 ;
      RECT 6.170 2.590 6.340 6.320 ;
      RECT 6.690 2.590 6.860 6.320 ;
      RECT 9.470 2.590 9.640 6.320 ;
      RECT 9.990 2.590 10.160 6.320 ;
      RECT 12.770 2.590 12.940 6.320 ;
      RECT 13.290 2.590 13.460 6.320 ;
      RECT 16.070 2.590 16.240 6.320 ;
      RECT 16.590 2.590 16.760 6.320 ;
      RECT 19.370 2.590 19.540 6.320 ;
      RECT 19.890 2.590 20.060 6.320 ;
      RECT 22.670 2.590 22.840 6.320 ;
      RECT 23.190 2.590 23.360 6.320 ;
      RECT 25.970 2.590 26.140 6.320 ;
      RECT 26.490 2.590 26.660 6.320 ;
      RECT 29.270 2.590 29.440 6.320 ;
      RECT 29.790 2.590 29.960 6.320 ;
      RECT 32.570 2.590 32.740 6.320 ;
      RECT 33.090 2.590 33.260 6.320 ;
      RECT 35.870 2.590 36.040 6.320 ;
      RECT 3.350 9.445 36.080 9.855 ;
      RECT 4.700 11.095 5.030 11.265 ;
      RECT 8.000 11.095 8.330 11.265 ;
      RECT 11.300 11.095 11.630 11.265 ;
      RECT 14.600 11.095 14.930 11.265 ;
      RECT 17.900 11.095 18.230 11.265 ;
      RECT 21.200 11.095 21.530 11.265 ;
      RECT 24.500 11.095 24.830 11.265 ;
      RECT 27.800 11.095 28.130 11.265 ;
      RECT 31.100 11.095 31.430 11.265 ;
      RECT 34.400 11.095 34.730 11.265 ;
      RECT 3.390 11.650 3.560 15.380 ;
      RECT 6.170 11.650 6.340 15.380 ;
      RECT 6.690 11.650 6.860 15.380 ;
      RECT 9.470 11.650 9.640 15.380 ;
      RECT 9.990 11.650 10.160 15.380 ;
      RECT 12.770 11.650 12.940 15.380 ;
      RECT 13.290 11.650 13.460 15.380 ;
      RECT 16.070 11.650 16.240 15.380 ;
      RECT 16.590 11.650 16.760 15.380 ;
      RECT 19.370 11.650 19.540 15.380 ;
      RECT 19.890 11.650 20.060 15.380 ;
      RECT 22.670 11.650 22.840 15.380 ;
      RECT 23.190 11.650 23.360 15.380 ;
      RECT 25.970 11.650 26.140 15.380 ;
      RECT 26.490 11.650 26.660 15.380 ;
      RECT 29.270 11.650 29.440 15.380 ;
      RECT 29.790 11.650 29.960 15.380 ;
      RECT 32.570 11.650 32.740 15.380 ;
      RECT 33.090 11.650 33.260 15.380 ;
      RECT 35.870 11.650 36.040 15.380 ;
      RECT 0.125 18.765 36.605 19.175 ;
    LAYER met1 ;
      RECT 0.125 0.125 37.015 0.180 ;
      RECT 0.125 0.180 18.370 0.480 ;
      RECT 18.770 0.180 37.015 0.480 ;
      RECT 0.125 0.480 37.015 0.535 ;
      RECT 0.125 0.535 0.535 18.765 ;
      RECT 36.605 0.535 37.015 19.175 ;
      RECT 4.735 0.935 4.995 2.005 ;
      RECT 34.435 0.935 34.695 2.005 ;
      RECT 2.645 1.355 2.905 18.365 ;
      RECT 8.035 1.355 8.295 2.005 ;
      RECT 11.335 1.355 11.595 2.005 ;
      RECT 14.635 1.355 14.895 2.005 ;
      RECT 17.935 1.355 18.195 2.005 ;
      RECT 21.235 1.355 21.495 2.005 ;
      RECT 24.535 1.355 24.795 2.005 ;
      RECT 27.835 1.355 28.095 2.005 ;
      RECT 31.135 1.355 31.395 2.005 ;
      RECT 4.675 2.005 5.055 2.235 ;
      RECT 7.975 2.005 8.355 2.235 ;
      RECT 11.275 2.005 11.655 2.235 ;
      RECT 14.575 2.005 14.955 2.235 ;
      RECT 17.875 2.005 18.255 2.235 ;
      RECT 21.175 2.005 21.555 2.235 ;
      RECT 24.475 2.005 24.855 2.235 ;
      RECT 27.775 2.005 28.155 2.235 ;
      RECT 31.075 2.005 31.455 2.235 ;
      RECT 34.375 2.005 34.755 2.235 ;
      RECT 3.345 2.690 3.605 7.205 ;
      RECT 6.125 2.690 6.385 7.205 ;
      RECT 6.645 2.690 6.905 7.625 ;
      RECT 9.425 2.690 9.685 8.045 ;
      RECT 9.945 2.690 10.205 7.625 ;
      RECT 12.725 2.690 12.985 8.465 ;
      RECT 13.245 2.690 13.505 7.625 ;
      RECT 16.025 2.690 16.285 8.885 ;
      RECT 16.545 2.690 16.805 7.625 ;
      RECT 19.325 2.690 19.585 8.885 ;
      RECT 19.845 2.690 20.105 7.625 ;
      RECT 22.625 2.690 22.885 8.045 ;
      RECT 23.145 2.690 23.405 7.625 ;
      RECT 25.925 2.690 26.185 9.305 ;
      RECT 26.445 2.690 26.705 7.625 ;
      RECT 29.225 2.690 29.485 8.885 ;
      RECT 29.745 2.690 30.005 7.625 ;
      RECT 32.525 2.690 32.785 8.885 ;
      RECT 33.045 2.690 33.305 7.205 ;
      RECT 35.825 2.690 36.085 7.205 ;
      RECT 2.225 7.305 2.485 16.685 ;
      RECT 1.805 7.725 2.065 17.105 ;
      RECT 1.385 8.145 1.645 17.525 ;
      RECT 0.965 8.565 1.225 17.945 ;
      RECT 3.350 9.445 36.605 9.855 ;
      RECT 4.735 9.995 4.995 11.065 ;
      RECT 34.435 9.995 34.695 11.065 ;
      RECT 8.035 10.415 8.295 11.065 ;
      RECT 11.335 10.415 11.595 11.065 ;
      RECT 14.635 10.415 14.895 11.065 ;
      RECT 17.935 10.415 18.195 11.065 ;
      RECT 21.235 10.415 21.495 11.065 ;
      RECT 24.535 10.415 24.795 11.065 ;
      RECT 27.835 10.415 28.095 11.065 ;
      RECT 31.135 10.415 31.395 11.065 ;
      RECT 4.675 11.065 5.055 11.295 ;
      RECT 7.975 11.065 8.355 11.295 ;
      RECT 11.275 11.065 11.655 11.295 ;
      RECT 14.575 11.065 14.955 11.295 ;
      RECT 17.875 11.065 18.255 11.295 ;
      RECT 21.175 11.065 21.555 11.295 ;
      RECT 24.475 11.065 24.855 11.295 ;
      RECT 27.775 11.065 28.155 11.295 ;
      RECT 31.075 11.065 31.455 11.295 ;
      RECT 34.375 11.065 34.755 11.295 ;
      RECT 3.345 11.750 3.605 16.265 ;
      RECT 6.125 11.750 6.385 16.265 ;
      RECT 6.645 11.750 6.905 16.685 ;
      RECT 9.425 11.750 9.685 17.945 ;
      RECT 9.945 11.750 10.205 16.685 ;
      RECT 12.725 11.750 12.985 17.945 ;
      RECT 13.245 11.750 13.505 16.685 ;
      RECT 16.025 11.750 16.285 18.365 ;
      RECT 16.545 11.750 16.805 16.685 ;
      RECT 19.325 11.750 19.585 17.105 ;
      RECT 19.845 11.750 20.105 16.685 ;
      RECT 22.625 11.750 22.885 17.945 ;
      RECT 23.145 11.750 23.405 16.685 ;
      RECT 25.925 11.750 26.185 17.945 ;
      RECT 26.445 11.750 26.705 16.685 ;
      RECT 29.225 11.750 29.485 17.525 ;
      RECT 29.745 11.750 30.005 16.685 ;
      RECT 32.525 11.750 32.785 17.105 ;
      RECT 33.045 11.750 33.305 16.265 ;
      RECT 35.825 11.750 36.085 16.265 ;
      RECT 0.125 18.765 36.605 19.175 ;
    LAYER met2 ;
      RECT 0.130 0.955 36.080 1.235 ;
      RECT 2.575 1.375 3.375 1.655 ;
      RECT 3.875 1.375 36.080 1.655 ;
      RECT 0.130 6.905 36.080 7.185 ;
      RECT 36.080 6.915 36.115 7.175 ;
      RECT 2.155 7.325 6.975 7.605 ;
      RECT 7.475 7.325 36.080 7.605 ;
      RECT 1.735 7.745 5.175 8.025 ;
      RECT 5.675 7.745 36.080 8.025 ;
      RECT 1.315 8.165 4.275 8.445 ;
      RECT 4.775 8.165 36.080 8.445 ;
      RECT 0.895 8.585 6.075 8.865 ;
      RECT 6.575 8.585 36.080 8.865 ;
      RECT 2.575 9.005 36.080 9.285 ;
      RECT 0.130 10.015 36.080 10.295 ;
      RECT 2.575 10.435 36.080 10.715 ;
      RECT 0.130 15.965 36.080 16.245 ;
      RECT 36.080 15.975 36.115 16.235 ;
      RECT 2.155 16.385 36.080 16.665 ;
      RECT 1.735 16.805 36.080 17.085 ;
      RECT 1.315 17.225 36.080 17.505 ;
      RECT 0.895 17.645 36.080 17.925 ;
      RECT 2.575 18.065 36.080 18.345 ;
  END
END mirror_nfet_matched

END LIBRARY
