# mirror_nfet_matched, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_nfet_matched
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_nfet_matched 0 0 ;
  SIZE 37.140 BY 19.670 ;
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
      RECT 0.125 0.535 0.535 19.135 ;
      RECT 36.605 0.535 37.015 19.545 ;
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
      RECT 3.350 9.625 36.080 10.035 ;
      RECT 4.700 11.465 5.030 11.635 ;
      RECT 8.000 11.465 8.330 11.635 ;
      RECT 11.300 11.465 11.630 11.635 ;
      RECT 14.600 11.465 14.930 11.635 ;
      RECT 17.900 11.465 18.230 11.635 ;
      RECT 21.200 11.465 21.530 11.635 ;
      RECT 24.500 11.465 24.830 11.635 ;
      RECT 27.800 11.465 28.130 11.635 ;
      RECT 31.100 11.465 31.430 11.635 ;
      RECT 34.400 11.465 34.730 11.635 ;
      RECT 3.390 12.020 3.560 15.750 ;
      RECT 6.170 12.020 6.340 15.750 ;
      RECT 6.690 12.020 6.860 15.750 ;
      RECT 9.470 12.020 9.640 15.750 ;
      RECT 9.990 12.020 10.160 15.750 ;
      RECT 12.770 12.020 12.940 15.750 ;
      RECT 13.290 12.020 13.460 15.750 ;
      RECT 16.070 12.020 16.240 15.750 ;
      RECT 16.590 12.020 16.760 15.750 ;
      RECT 19.370 12.020 19.540 15.750 ;
      RECT 19.890 12.020 20.060 15.750 ;
      RECT 22.670 12.020 22.840 15.750 ;
      RECT 23.190 12.020 23.360 15.750 ;
      RECT 25.970 12.020 26.140 15.750 ;
      RECT 26.490 12.020 26.660 15.750 ;
      RECT 29.270 12.020 29.440 15.750 ;
      RECT 29.790 12.020 29.960 15.750 ;
      RECT 32.570 12.020 32.740 15.750 ;
      RECT 33.090 12.020 33.260 15.750 ;
      RECT 35.870 12.020 36.040 15.750 ;
      RECT 0.125 19.135 36.605 19.545 ;
    LAYER met1 ;
      RECT 0.125 0.125 37.015 0.180 ;
      RECT 0.125 0.180 18.370 0.480 ;
      RECT 18.770 0.180 37.015 0.480 ;
      RECT 0.125 0.480 37.015 0.535 ;
      RECT 0.125 0.535 0.535 19.135 ;
      RECT 36.605 0.535 37.015 19.545 ;
      RECT 4.735 0.935 4.995 2.005 ;
      RECT 34.435 0.935 34.695 2.005 ;
      RECT 2.645 1.355 2.905 18.735 ;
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
      RECT 2.225 7.305 2.485 17.055 ;
      RECT 1.805 7.725 2.065 17.475 ;
      RECT 1.385 8.145 1.645 17.895 ;
      RECT 0.965 8.565 1.225 18.315 ;
      RECT 3.350 9.625 36.605 10.035 ;
      RECT 4.735 10.365 4.995 11.435 ;
      RECT 34.435 10.365 34.695 11.435 ;
      RECT 8.035 10.785 8.295 11.435 ;
      RECT 11.335 10.785 11.595 11.435 ;
      RECT 14.635 10.785 14.895 11.435 ;
      RECT 17.935 10.785 18.195 11.435 ;
      RECT 21.235 10.785 21.495 11.435 ;
      RECT 24.535 10.785 24.795 11.435 ;
      RECT 27.835 10.785 28.095 11.435 ;
      RECT 31.135 10.785 31.395 11.435 ;
      RECT 4.675 11.435 5.055 11.665 ;
      RECT 7.975 11.435 8.355 11.665 ;
      RECT 11.275 11.435 11.655 11.665 ;
      RECT 14.575 11.435 14.955 11.665 ;
      RECT 17.875 11.435 18.255 11.665 ;
      RECT 21.175 11.435 21.555 11.665 ;
      RECT 24.475 11.435 24.855 11.665 ;
      RECT 27.775 11.435 28.155 11.665 ;
      RECT 31.075 11.435 31.455 11.665 ;
      RECT 34.375 11.435 34.755 11.665 ;
      RECT 3.345 12.120 3.605 16.635 ;
      RECT 6.125 12.120 6.385 16.635 ;
      RECT 6.645 12.120 6.905 17.055 ;
      RECT 9.425 12.120 9.685 18.315 ;
      RECT 9.945 12.120 10.205 17.055 ;
      RECT 12.725 12.120 12.985 18.315 ;
      RECT 13.245 12.120 13.505 17.055 ;
      RECT 16.025 12.120 16.285 18.735 ;
      RECT 16.545 12.120 16.805 17.055 ;
      RECT 19.325 12.120 19.585 17.475 ;
      RECT 19.845 12.120 20.105 17.055 ;
      RECT 22.625 12.120 22.885 18.315 ;
      RECT 23.145 12.120 23.405 17.055 ;
      RECT 25.925 12.120 26.185 18.315 ;
      RECT 26.445 12.120 26.705 17.055 ;
      RECT 29.225 12.120 29.485 17.895 ;
      RECT 29.745 12.120 30.005 17.055 ;
      RECT 32.525 12.120 32.785 17.475 ;
      RECT 33.045 12.120 33.305 16.635 ;
      RECT 35.825 12.120 36.085 16.635 ;
      RECT 0.125 19.135 36.605 19.545 ;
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
      RECT 0.130 10.385 36.080 10.665 ;
      RECT 2.575 10.805 36.080 11.085 ;
      RECT 0.130 16.335 36.080 16.615 ;
      RECT 36.080 16.345 36.115 16.605 ;
      RECT 2.155 16.755 36.080 17.035 ;
      RECT 1.735 17.175 36.080 17.455 ;
      RECT 1.315 17.595 36.080 17.875 ;
      RECT 0.895 18.015 36.080 18.295 ;
      RECT 2.575 18.435 36.080 18.715 ;
  END
END mirror_nfet_matched

END LIBRARY
