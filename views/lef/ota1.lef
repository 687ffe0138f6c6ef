# ota1, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ota1 0 0 ;
  SIZE 70.605 BY 103.875 ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 35.670 1.190 36.050 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 36.460 1.190 36.840 ;
    END
  END INN
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 50.900 1.190 51.280 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 51.690 1.190 52.070 ;
    END
  END OUTN
  PIN VCM
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 52.480 1.190 52.860 ;
    END
  END VCM
  PIN NB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 31.720 1.190 32.100 ;
    END
  END NB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 0.000 53.270 1.190 53.650 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 0.000 32.510 1.190 32.890 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 15.175 0.130 35.265 0.540 ;
      RECT 15.175 0.540 15.585 30.830 ;
      RECT 34.855 0.540 35.265 30.830 ;
      RECT 19.000 2.040 19.330 2.210 ;
      RECT 20.800 2.040 21.130 2.210 ;
      RECT 22.600 2.040 22.930 2.210 ;
      RECT 24.400 2.040 24.730 2.210 ;
      RECT 26.200 2.040 26.530 2.210 ;
      RECT 28.000 2.040 28.330 2.210 ;
      RECT 29.800 2.040 30.130 2.210 ;
      RECT 31.600 2.040 31.930 2.210 ;
      RECT 33.400 2.040 33.730 2.210 ;
      RECT 18.440 2.585 18.610 7.335 ;
      RECT 19.720 2.585 19.890 7.335 ;
      RECT 20.240 2.585 20.410 7.335 ;
      RECT 21.520 2.585 21.690 7.335 ;
      RECT 22.040 2.585 22.210 7.335 ;
      RECT 23.320 2.585 23.490 7.335 ;
      RECT 23.840 2.585 24.010 7.335 ;
      RECT 25.120 2.585 25.290 7.335 ;
      RECT 25.640 2.585 25.810 7.335 ;
      RECT 26.920 2.585 27.090 7.335 ;
      RECT 27.440 2.585 27.610 7.335 ;
      RECT 28.720 2.585 28.890 7.335 ;
      RECT 29.240 2.585 29.410 7.335 ;
      RECT 30.520 2.585 30.690 7.335 ;
      RECT 31.040 2.585 31.210 7.335 ;
      RECT 32.320 2.585 32.490 7.335 ;
      RECT 32.840 2.585 33.010 7.335 ;
      RECT 34.120 2.585 34.290 7.335 ;
      RECT 18.400 10.450 34.330 10.860 ;
      RECT 19.000 12.100 19.330 12.270 ;
      RECT 20.800 12.100 21.130 12.270 ;
      RECT 22.600 12.100 22.930 12.270 ;
      RECT 24.400 12.100 24.730 12.270 ;
      RECT 26.200 12.100 26.530 12.270 ;
      RECT 28.000 12.100 28.330 12.270 ;
      RECT 29.800 12.100 30.130 12.270 ;
      RECT 31.600 12.100 31.930 12.270 ;
      RECT 33.400 12.100 33.730 12.270 ;
      RECT 18.440 12.645 18.610 17.395 ;
      RECT 19.720 12.645 19.890 17.395 ;
      RECT 20.240 12.645 20.410 17.395 ;
      RECT 21.520 12.645 21.690 17.395 ;
      RECT 22.040 12.645 22.210 17.395 ;
      RECT 23.320 12.645 23.490 17.395 ;
      RECT 23.840 12.645 24.010 17.395 ;
      RECT 25.120 12.645 25.290 17.395 ;
      RECT 25.640 12.645 25.810 17.395 ;
      RECT 26.920 12.645 27.090 17.395 ;
      RECT 27.440 12.645 27.610 17.395 ;
      RECT 28.720 12.645 28.890 17.395 ;
      RECT 29.240 12.645 29.410 17.395 ;
      RECT 30.520 12.645 30.690 17.395 ;
      RECT 31.040 12.645 31.210 17.395 ;
      RECT 32.320 12.645 32.490 17.395 ;
      RECT 32.840 12.645 33.010 17.395 ;
      RECT 34.120 12.645 34.290 17.395 ;
      RECT 18.400 20.510 34.330 20.920 ;
      RECT 19.000 22.160 19.330 22.330 ;
      RECT 20.800 22.160 21.130 22.330 ;
      RECT 22.600 22.160 22.930 22.330 ;
      RECT 24.400 22.160 24.730 22.330 ;
      RECT 26.200 22.160 26.530 22.330 ;
      RECT 28.000 22.160 28.330 22.330 ;
      RECT 29.800 22.160 30.130 22.330 ;
      RECT 31.600 22.160 31.930 22.330 ;
      RECT 33.400 22.160 33.730 22.330 ;
      RECT 18.440 22.705 18.610 27.455 ;
      RECT 19.720 22.705 19.890 27.455 ;
      RECT 20.240 22.705 20.410 27.455 ;
      RECT 21.520 22.705 21.690 27.455 ;
      RECT 22.040 22.705 22.210 27.455 ;
      RECT 23.320 22.705 23.490 27.455 ;
      RECT 23.840 22.705 24.010 27.455 ;
      RECT 25.120 22.705 25.290 27.455 ;
      RECT 25.640 22.705 25.810 27.455 ;
      RECT 26.920 22.705 27.090 27.455 ;
      RECT 27.440 22.705 27.610 27.455 ;
      RECT 28.720 22.705 28.890 27.455 ;
      RECT 29.240 22.705 29.410 27.455 ;
      RECT 30.520 22.705 30.690 27.455 ;
      RECT 31.040 22.705 31.210 27.455 ;
      RECT 32.320 22.705 32.490 27.455 ;
      RECT 32.840 22.705 33.010 27.455 ;
      RECT 34.120 22.705 34.290 27.455 ;
      RECT 15.175 30.830 35.265 31.240 ;
      RECT 8.330 39.695 19.170 40.105 ;
      RECT 19.800 39.695 30.640 40.105 ;
      RECT 31.270 39.695 42.110 40.105 ;
      RECT 8.330 40.105 8.740 46.005 ;
      RECT 18.760 40.105 19.170 46.415 ;
      RECT 19.800 40.105 20.210 50.005 ;
      RECT 30.230 40.105 30.640 50.415 ;
      RECT 31.270 40.105 31.680 46.005 ;
      RECT 41.700 40.105 42.110 46.415 ;
      RECT 9.305 40.590 10.115 40.920 ;
      RECT 17.385 40.590 18.195 40.920 ;
      RECT 20.775 40.590 21.585 40.920 ;
      RECT 28.855 40.590 29.665 40.920 ;
      RECT 32.245 40.590 33.055 40.920 ;
      RECT 40.325 40.590 41.135 40.920 ;
      RECT 11.145 40.670 11.475 40.840 ;
      RECT 16.025 40.670 16.355 40.840 ;
      RECT 22.615 40.670 22.945 40.840 ;
      RECT 27.495 40.670 27.825 40.840 ;
      RECT 34.085 40.670 34.415 40.840 ;
      RECT 38.965 40.670 39.295 40.840 ;
      RECT 9.305 40.920 9.475 42.350 ;
      RECT 18.025 40.920 18.195 42.350 ;
      RECT 20.775 40.920 20.945 44.350 ;
      RECT 29.495 40.920 29.665 44.350 ;
      RECT 32.245 40.920 32.415 42.350 ;
      RECT 40.965 40.920 41.135 42.350 ;
      RECT 22.055 41.280 22.225 43.990 ;
      RECT 23.335 41.280 23.505 43.990 ;
      RECT 23.855 41.280 24.025 43.990 ;
      RECT 25.135 41.280 25.305 43.990 ;
      RECT 26.415 41.280 26.585 43.990 ;
      RECT 26.935 41.280 27.105 43.990 ;
      RECT 28.215 41.280 28.385 43.990 ;
      RECT 10.585 41.300 10.755 41.970 ;
      RECT 11.865 41.300 12.035 41.970 ;
      RECT 12.385 41.300 12.555 41.970 ;
      RECT 13.665 41.300 13.835 41.970 ;
      RECT 14.945 41.300 15.115 41.970 ;
      RECT 15.465 41.300 15.635 41.970 ;
      RECT 16.745 41.300 16.915 41.970 ;
      RECT 33.525 41.300 33.695 41.970 ;
      RECT 34.805 41.300 34.975 41.970 ;
      RECT 35.325 41.300 35.495 41.970 ;
      RECT 36.605 41.300 36.775 41.970 ;
      RECT 37.885 41.300 38.055 41.970 ;
      RECT 38.405 41.300 38.575 41.970 ;
      RECT 39.685 41.300 39.855 41.970 ;
      RECT 9.305 42.350 10.115 42.680 ;
      RECT 17.385 42.350 18.195 42.680 ;
      RECT 32.245 42.350 33.055 42.680 ;
      RECT 40.325 42.350 41.135 42.680 ;
      RECT 12.945 42.430 14.555 42.600 ;
      RECT 35.885 42.430 37.495 42.600 ;
      RECT 9.265 42.850 18.235 43.260 ;
      RECT 32.205 42.850 41.175 43.260 ;
      RECT 9.305 43.430 10.115 43.760 ;
      RECT 17.385 43.430 18.195 43.760 ;
      RECT 32.245 43.430 33.055 43.760 ;
      RECT 40.325 43.430 41.135 43.760 ;
      RECT 12.945 43.510 14.555 43.680 ;
      RECT 35.885 43.510 37.495 43.680 ;
      RECT 9.305 43.760 9.475 45.190 ;
      RECT 18.025 43.760 18.195 45.190 ;
      RECT 32.245 43.760 32.415 45.190 ;
      RECT 40.965 43.760 41.135 45.190 ;
      RECT 10.585 44.140 10.755 44.810 ;
      RECT 11.865 44.140 12.035 44.810 ;
      RECT 12.385 44.140 12.555 44.810 ;
      RECT 13.665 44.140 13.835 44.810 ;
      RECT 14.945 44.140 15.115 44.810 ;
      RECT 15.465 44.140 15.635 44.810 ;
      RECT 16.745 44.140 16.915 44.810 ;
      RECT 33.525 44.140 33.695 44.810 ;
      RECT 34.805 44.140 34.975 44.810 ;
      RECT 35.325 44.140 35.495 44.810 ;
      RECT 36.605 44.140 36.775 44.810 ;
      RECT 37.885 44.140 38.055 44.810 ;
      RECT 38.405 44.140 38.575 44.810 ;
      RECT 39.685 44.140 39.855 44.810 ;
      RECT 20.775 44.350 21.585 44.680 ;
      RECT 28.855 44.350 29.665 44.680 ;
      RECT 24.415 44.430 26.025 44.600 ;
      RECT 20.735 44.850 29.705 45.260 ;
      RECT 9.305 45.190 10.115 45.520 ;
      RECT 17.385 45.190 18.195 45.520 ;
      RECT 32.245 45.190 33.055 45.520 ;
      RECT 40.325 45.190 41.135 45.520 ;
      RECT 11.145 45.270 11.475 45.440 ;
      RECT 16.025 45.270 16.355 45.440 ;
      RECT 34.085 45.270 34.415 45.440 ;
      RECT 38.965 45.270 39.295 45.440 ;
      RECT 20.775 45.430 21.585 45.760 ;
      RECT 28.855 45.430 29.665 45.760 ;
      RECT 24.415 45.510 26.025 45.680 ;
      RECT 20.775 45.760 20.945 49.190 ;
      RECT 29.495 45.760 29.665 49.190 ;
      RECT 8.330 46.005 18.760 46.415 ;
      RECT 31.270 46.005 41.700 46.415 ;
      RECT 22.055 46.120 22.225 48.830 ;
      RECT 23.335 46.120 23.505 48.830 ;
      RECT 23.855 46.120 24.025 48.830 ;
      RECT 25.135 46.120 25.305 48.830 ;
      RECT 26.415 46.120 26.585 48.830 ;
      RECT 26.935 46.120 27.105 48.830 ;
      RECT 28.215 46.120 28.385 48.830 ;
      RECT 20.775 49.190 21.585 49.520 ;
      RECT 28.855 49.190 29.665 49.520 ;
      RECT 22.615 49.270 22.945 49.440 ;
      RECT 27.495 49.270 27.825 49.440 ;
      RECT 19.800 50.005 30.230 50.415 ;
      RECT 12.585 58.925 37.855 59.335 ;
      RECT 12.585 59.335 12.995 83.565 ;
      RECT 37.445 59.335 37.855 83.975 ;
      RECT 15.990 60.835 18.880 61.005 ;
      RECT 20.350 60.835 23.240 61.005 ;
      RECT 24.710 60.835 27.600 61.005 ;
      RECT 29.070 60.835 31.960 61.005 ;
      RECT 33.430 60.835 36.320 61.005 ;
      RECT 15.430 61.260 15.600 64.650 ;
      RECT 16.710 61.260 16.880 64.650 ;
      RECT 17.990 61.260 18.160 64.650 ;
      RECT 19.270 61.260 19.440 64.650 ;
      RECT 19.790 61.260 19.960 64.650 ;
      RECT 21.070 61.260 21.240 64.650 ;
      RECT 22.350 61.260 22.520 64.650 ;
      RECT 23.630 61.260 23.800 64.650 ;
      RECT 24.150 61.260 24.320 64.650 ;
      RECT 25.430 61.260 25.600 64.650 ;
      RECT 26.710 61.260 26.880 64.650 ;
      RECT 27.990 61.260 28.160 64.650 ;
      RECT 28.510 61.260 28.680 64.650 ;
      RECT 29.790 61.260 29.960 64.650 ;
      RECT 31.070 61.260 31.240 64.650 ;
      RECT 32.350 61.260 32.520 64.650 ;
      RECT 32.870 61.260 33.040 64.650 ;
      RECT 34.150 61.260 34.320 64.650 ;
      RECT 35.430 61.260 35.600 64.650 ;
      RECT 36.710 61.260 36.880 64.650 ;
      RECT 15.390 67.225 36.920 67.635 ;
      RECT 15.990 68.875 18.880 69.045 ;
      RECT 20.350 68.875 23.240 69.045 ;
      RECT 24.710 68.875 27.600 69.045 ;
      RECT 29.070 68.875 31.960 69.045 ;
      RECT 33.430 68.875 36.320 69.045 ;
      RECT 15.430 69.300 15.600 72.690 ;
      RECT 16.710 69.300 16.880 72.690 ;
      RECT 17.990 69.300 18.160 72.690 ;
      RECT 19.270 69.300 19.440 72.690 ;
      RECT 19.790 69.300 19.960 72.690 ;
      RECT 21.070 69.300 21.240 72.690 ;
      RECT 22.350 69.300 22.520 72.690 ;
      RECT 23.630 69.300 23.800 72.690 ;
      RECT 24.150 69.300 24.320 72.690 ;
      RECT 25.430 69.300 25.600 72.690 ;
      RECT 26.710 69.300 26.880 72.690 ;
      RECT 27.990 69.300 28.160 72.690 ;
      RECT 28.510 69.300 28.680 72.690 ;
      RECT 29.790 69.300 29.960 72.690 ;
      RECT 31.070 69.300 31.240 72.690 ;
      RECT 32.350 69.300 32.520 72.690 ;
      RECT 32.870 69.300 33.040 72.690 ;
      RECT 34.150 69.300 34.320 72.690 ;
      RECT 35.430 69.300 35.600 72.690 ;
      RECT 36.710 69.300 36.880 72.690 ;
      RECT 15.390 75.265 36.920 75.675 ;
      RECT 15.990 76.915 18.880 77.085 ;
      RECT 20.350 76.915 23.240 77.085 ;
      RECT 24.710 76.915 27.600 77.085 ;
      RECT 29.070 76.915 31.960 77.085 ;
      RECT 33.430 76.915 36.320 77.085 ;
      RECT 15.430 77.340 15.600 80.730 ;
      RECT 16.710 77.340 16.880 80.730 ;
      RECT 17.990 77.340 18.160 80.730 ;
      RECT 19.270 77.340 19.440 80.730 ;
      RECT 19.790 77.340 19.960 80.730 ;
      RECT 21.070 77.340 21.240 80.730 ;
      RECT 22.350 77.340 22.520 80.730 ;
      RECT 23.630 77.340 23.800 80.730 ;
      RECT 24.150 77.340 24.320 80.730 ;
      RECT 25.430 77.340 25.600 80.730 ;
      RECT 26.710 77.340 26.880 80.730 ;
      RECT 27.990 77.340 28.160 80.730 ;
      RECT 28.510 77.340 28.680 80.730 ;
      RECT 29.790 77.340 29.960 80.730 ;
      RECT 31.070 77.340 31.240 80.730 ;
      RECT 32.350 77.340 32.520 80.730 ;
      RECT 32.870 77.340 33.040 80.730 ;
      RECT 34.150 77.340 34.320 80.730 ;
      RECT 35.430 77.340 35.600 80.730 ;
      RECT 36.710 77.340 36.880 80.730 ;
      RECT 12.585 83.565 37.445 83.975 ;
    LAYER met1 ;
      RECT 15.175 0.130 35.265 0.540 ;
      RECT 15.175 0.540 15.585 30.830 ;
      RECT 34.855 0.540 35.265 30.830 ;
      RECT 19.035 0.940 19.295 2.010 ;
      RECT 33.435 0.940 33.695 2.010 ;
      RECT 17.695 1.360 17.955 30.430 ;
      RECT 20.835 1.360 21.095 2.010 ;
      RECT 22.635 1.360 22.895 2.010 ;
      RECT 24.435 1.360 24.695 2.010 ;
      RECT 26.235 1.360 26.495 2.010 ;
      RECT 28.035 1.360 28.295 2.010 ;
      RECT 29.835 1.360 30.095 2.010 ;
      RECT 31.635 1.360 31.895 2.010 ;
      RECT 18.975 2.010 19.355 2.240 ;
      RECT 20.775 2.010 21.155 2.240 ;
      RECT 22.575 2.010 22.955 2.240 ;
      RECT 24.375 2.010 24.755 2.240 ;
      RECT 26.175 2.010 26.555 2.240 ;
      RECT 27.975 2.010 28.355 2.240 ;
      RECT 29.775 2.010 30.155 2.240 ;
      RECT 31.575 2.010 31.955 2.240 ;
      RECT 33.375 2.010 33.755 2.240 ;
      RECT 18.395 2.655 18.655 8.210 ;
      RECT 19.675 2.655 19.935 8.210 ;
      RECT 20.195 2.655 20.455 8.630 ;
      RECT 21.475 2.655 21.735 9.050 ;
      RECT 21.995 2.655 22.255 8.630 ;
      RECT 23.275 2.655 23.535 9.050 ;
      RECT 23.795 2.655 24.055 8.630 ;
      RECT 25.075 2.655 25.335 9.050 ;
      RECT 25.595 2.655 25.855 8.630 ;
      RECT 26.875 2.655 27.135 9.050 ;
      RECT 27.395 2.655 27.655 8.630 ;
      RECT 28.675 2.655 28.935 9.470 ;
      RECT 29.195 2.655 29.455 8.630 ;
      RECT 30.475 2.655 30.735 9.890 ;
      RECT 30.995 2.655 31.255 8.630 ;
      RECT 32.275 2.655 32.535 9.050 ;
      RECT 32.795 2.655 33.055 8.210 ;
      RECT 34.075 2.655 34.335 8.210 ;
      RECT 17.275 8.310 17.535 28.750 ;
      RECT 16.855 8.730 17.115 29.170 ;
      RECT 16.435 9.150 16.695 29.590 ;
      RECT 16.015 9.570 16.275 30.010 ;
      RECT 18.400 10.450 34.855 10.860 ;
      RECT 19.035 11.000 19.295 12.070 ;
      RECT 33.435 11.000 33.695 12.070 ;
      RECT 20.835 11.420 21.095 12.070 ;
      RECT 22.635 11.420 22.895 12.070 ;
      RECT 24.435 11.420 24.695 12.070 ;
      RECT 26.235 11.420 26.495 12.070 ;
      RECT 28.035 11.420 28.295 12.070 ;
      RECT 29.835 11.420 30.095 12.070 ;
      RECT 31.635 11.420 31.895 12.070 ;
      RECT 18.975 12.070 19.355 12.300 ;
      RECT 20.775 12.070 21.155 12.300 ;
      RECT 22.575 12.070 22.955 12.300 ;
      RECT 24.375 12.070 24.755 12.300 ;
      RECT 26.175 12.070 26.555 12.300 ;
      RECT 27.975 12.070 28.355 12.300 ;
      RECT 29.775 12.070 30.155 12.300 ;
      RECT 31.575 12.070 31.955 12.300 ;
      RECT 33.375 12.070 33.755 12.300 ;
      RECT 18.395 12.715 18.655 18.270 ;
      RECT 19.675 12.715 19.935 18.270 ;
      RECT 20.195 12.715 20.455 18.690 ;
      RECT 21.475 12.715 21.735 19.110 ;
      RECT 21.995 12.715 22.255 18.690 ;
      RECT 23.275 12.715 23.535 19.110 ;
      RECT 23.795 12.715 24.055 18.690 ;
      RECT 25.075 12.715 25.335 19.110 ;
      RECT 25.595 12.715 25.855 18.690 ;
      RECT 26.875 12.715 27.135 20.370 ;
      RECT 27.395 12.715 27.655 18.690 ;
      RECT 28.675 12.715 28.935 19.110 ;
      RECT 29.195 12.715 29.455 18.690 ;
      RECT 30.475 12.715 30.735 19.110 ;
      RECT 30.995 12.715 31.255 18.690 ;
      RECT 32.275 12.715 32.535 19.110 ;
      RECT 32.795 12.715 33.055 18.270 ;
      RECT 34.075 12.715 34.335 18.270 ;
      RECT 18.400 20.510 34.855 20.920 ;
      RECT 19.035 21.060 19.295 22.130 ;
      RECT 33.435 21.060 33.695 22.130 ;
      RECT 20.835 21.480 21.095 22.130 ;
      RECT 22.635 21.480 22.895 22.130 ;
      RECT 24.435 21.480 24.695 22.130 ;
      RECT 26.235 21.480 26.495 22.130 ;
      RECT 28.035 21.480 28.295 22.130 ;
      RECT 29.835 21.480 30.095 22.130 ;
      RECT 31.635 21.480 31.895 22.130 ;
      RECT 18.975 22.130 19.355 22.360 ;
      RECT 20.775 22.130 21.155 22.360 ;
      RECT 22.575 22.130 22.955 22.360 ;
      RECT 24.375 22.130 24.755 22.360 ;
      RECT 26.175 22.130 26.555 22.360 ;
      RECT 27.975 22.130 28.355 22.360 ;
      RECT 29.775 22.130 30.155 22.360 ;
      RECT 31.575 22.130 31.955 22.360 ;
      RECT 33.375 22.130 33.755 22.360 ;
      RECT 18.395 22.775 18.655 28.330 ;
      RECT 19.675 22.775 19.935 28.330 ;
      RECT 20.195 22.775 20.455 28.750 ;
      RECT 21.475 22.775 21.735 29.170 ;
      RECT 21.995 22.775 22.255 28.750 ;
      RECT 23.275 22.775 23.535 30.010 ;
      RECT 23.795 22.775 24.055 28.750 ;
      RECT 25.075 22.775 25.335 29.590 ;
      RECT 25.595 22.775 25.855 28.750 ;
      RECT 26.875 22.775 27.135 29.170 ;
      RECT 27.395 22.775 27.655 28.750 ;
      RECT 28.675 22.775 28.935 29.170 ;
      RECT 29.195 22.775 29.455 28.750 ;
      RECT 30.475 22.775 30.735 29.170 ;
      RECT 30.995 22.775 31.255 28.750 ;
      RECT 32.275 22.775 32.535 29.170 ;
      RECT 32.795 22.775 33.055 28.330 ;
      RECT 34.075 22.775 34.335 28.330 ;
      RECT 15.175 30.830 35.265 31.240 ;
      RECT 8.330 39.695 19.170 40.105 ;
      RECT 19.800 39.695 30.640 40.105 ;
      RECT 31.270 39.695 42.110 40.105 ;
      RECT 8.330 40.105 8.740 42.850 ;
      RECT 18.760 40.105 19.170 46.415 ;
      RECT 19.800 40.105 20.210 44.850 ;
      RECT 30.230 40.105 30.640 50.415 ;
      RECT 31.270 40.105 31.680 42.850 ;
      RECT 41.700 40.105 42.110 46.415 ;
      RECT 11.165 40.595 11.455 40.915 ;
      RECT 16.045 40.595 16.335 40.915 ;
      RECT 22.635 40.595 22.925 40.915 ;
      RECT 27.515 40.595 27.805 40.915 ;
      RECT 34.105 40.595 34.395 40.915 ;
      RECT 38.985 40.595 39.275 40.915 ;
      RECT 9.260 41.055 9.520 42.215 ;
      RECT 10.540 41.055 10.800 42.215 ;
      RECT 11.820 41.055 12.080 42.215 ;
      RECT 12.340 41.055 12.600 42.215 ;
      RECT 13.620 41.055 13.880 42.215 ;
      RECT 14.900 41.055 15.160 42.215 ;
      RECT 15.420 41.055 15.680 42.215 ;
      RECT 16.700 41.055 16.960 42.215 ;
      RECT 17.980 41.055 18.240 42.215 ;
      RECT 20.730 41.055 20.990 44.215 ;
      RECT 22.010 41.055 22.270 44.215 ;
      RECT 23.290 41.055 23.550 44.215 ;
      RECT 23.810 41.055 24.070 44.215 ;
      RECT 25.090 41.055 25.350 44.215 ;
      RECT 26.370 41.055 26.630 44.215 ;
      RECT 26.890 41.055 27.150 44.215 ;
      RECT 28.170 41.055 28.430 44.215 ;
      RECT 29.450 41.055 29.710 44.215 ;
      RECT 32.200 41.055 32.460 42.215 ;
      RECT 33.480 41.055 33.740 42.215 ;
      RECT 34.760 41.055 35.020 42.215 ;
      RECT 35.280 41.055 35.540 42.215 ;
      RECT 36.560 41.055 36.820 42.215 ;
      RECT 37.840 41.055 38.100 42.215 ;
      RECT 38.360 41.055 38.620 42.215 ;
      RECT 39.640 41.055 39.900 42.215 ;
      RECT 40.920 41.055 41.180 42.215 ;
      RECT 12.965 42.355 14.535 42.675 ;
      RECT 35.905 42.355 37.475 42.675 ;
      RECT 8.330 42.850 18.760 43.260 ;
      RECT 31.270 42.850 41.700 43.260 ;
      RECT 8.330 43.260 8.740 46.005 ;
      RECT 31.270 43.260 31.680 46.005 ;
      RECT 12.965 43.435 14.535 43.755 ;
      RECT 35.905 43.435 37.475 43.755 ;
      RECT 9.260 43.895 9.520 45.055 ;
      RECT 10.540 43.895 10.800 45.055 ;
      RECT 11.820 43.895 12.080 45.055 ;
      RECT 12.340 43.895 12.600 45.055 ;
      RECT 13.620 43.895 13.880 45.055 ;
      RECT 14.900 43.895 15.160 45.055 ;
      RECT 15.420 43.895 15.680 45.055 ;
      RECT 16.700 43.895 16.960 45.055 ;
      RECT 17.980 43.895 18.240 45.055 ;
      RECT 32.200 43.895 32.460 45.055 ;
      RECT 33.480 43.895 33.740 45.055 ;
      RECT 34.760 43.895 35.020 45.055 ;
      RECT 35.280 43.895 35.540 45.055 ;
      RECT 36.560 43.895 36.820 45.055 ;
      RECT 37.840 43.895 38.100 45.055 ;
      RECT 38.360 43.895 38.620 45.055 ;
      RECT 39.640 43.895 39.900 45.055 ;
      RECT 40.920 43.895 41.180 45.055 ;
      RECT 24.435 44.355 26.005 44.675 ;
      RECT 19.800 44.850 30.230 45.260 ;
      RECT 11.165 45.195 11.455 45.515 ;
      RECT 16.045 45.195 16.335 45.515 ;
      RECT 34.105 45.195 34.395 45.515 ;
      RECT 38.985 45.195 39.275 45.515 ;
      RECT 19.800 45.260 20.210 50.005 ;
      RECT 24.435 45.435 26.005 45.755 ;
      RECT 20.730 45.895 20.990 49.055 ;
      RECT 22.010 45.895 22.270 49.055 ;
      RECT 23.290 45.895 23.550 49.055 ;
      RECT 23.810 45.895 24.070 49.055 ;
      RECT 25.090 45.895 25.350 49.055 ;
      RECT 26.370 45.895 26.630 49.055 ;
      RECT 26.890 45.895 27.150 49.055 ;
      RECT 28.170 45.895 28.430 49.055 ;
      RECT 29.450 45.895 29.710 49.055 ;
      RECT 8.330 46.005 18.760 46.415 ;
      RECT 31.270 46.005 41.700 46.415 ;
      RECT 22.635 49.195 22.925 49.515 ;
      RECT 27.515 49.195 27.805 49.515 ;
      RECT 19.800 50.005 30.230 50.415 ;
      RECT 38.155 58.835 38.415 103.875 ;
      RECT 40.855 58.835 41.115 103.875 ;
      RECT 43.555 58.835 43.815 103.875 ;
      RECT 12.585 58.925 37.855 59.335 ;
      RECT 42.655 59.255 42.915 101.775 ;
      RECT 12.585 59.335 12.995 83.565 ;
      RECT 37.445 59.335 37.855 83.975 ;
      RECT 41.755 59.675 42.015 102.195 ;
      RECT 17.305 59.735 17.565 60.805 ;
      RECT 34.745 59.735 35.005 60.805 ;
      RECT 14.685 60.155 14.945 83.165 ;
      RECT 21.665 60.155 21.925 60.805 ;
      RECT 26.025 60.155 26.285 60.805 ;
      RECT 30.385 60.155 30.645 60.805 ;
      RECT 39.955 60.515 40.215 103.035 ;
      RECT 16.010 60.805 18.860 61.035 ;
      RECT 20.370 60.805 23.220 61.035 ;
      RECT 24.730 60.805 27.580 61.035 ;
      RECT 29.090 60.805 31.940 61.035 ;
      RECT 33.450 60.805 36.300 61.035 ;
      RECT 39.055 60.935 39.315 103.455 ;
      RECT 15.385 61.370 15.645 65.405 ;
      RECT 16.665 61.370 16.925 65.405 ;
      RECT 17.945 61.370 18.205 65.405 ;
      RECT 19.225 61.370 19.485 65.405 ;
      RECT 19.745 61.370 20.005 65.825 ;
      RECT 21.025 61.370 21.285 66.245 ;
      RECT 22.305 61.370 22.565 65.825 ;
      RECT 23.585 61.370 23.845 66.245 ;
      RECT 24.105 61.370 24.365 65.825 ;
      RECT 25.385 61.370 25.645 66.245 ;
      RECT 26.665 61.370 26.925 65.825 ;
      RECT 27.945 61.370 28.205 66.245 ;
      RECT 28.465 61.370 28.725 65.825 ;
      RECT 29.745 61.370 30.005 66.665 ;
      RECT 31.025 61.370 31.285 65.825 ;
      RECT 32.305 61.370 32.565 66.665 ;
      RECT 32.825 61.370 33.085 65.405 ;
      RECT 34.105 61.370 34.365 65.405 ;
      RECT 35.385 61.370 35.645 65.405 ;
      RECT 36.665 61.370 36.925 65.405 ;
      RECT 14.265 65.505 14.525 81.905 ;
      RECT 13.845 65.925 14.105 82.325 ;
      RECT 13.425 66.345 13.685 82.745 ;
      RECT 15.390 67.225 37.445 67.635 ;
      RECT 17.305 67.775 17.565 68.845 ;
      RECT 34.745 67.775 35.005 68.845 ;
      RECT 21.665 68.195 21.925 68.845 ;
      RECT 26.025 68.195 26.285 68.845 ;
      RECT 30.385 68.195 30.645 68.845 ;
      RECT 16.010 68.845 18.860 69.075 ;
      RECT 20.370 68.845 23.220 69.075 ;
      RECT 24.730 68.845 27.580 69.075 ;
      RECT 29.090 68.845 31.940 69.075 ;
      RECT 33.450 68.845 36.300 69.075 ;
      RECT 15.385 69.410 15.645 73.445 ;
      RECT 16.665 69.410 16.925 73.445 ;
      RECT 17.945 69.410 18.205 73.445 ;
      RECT 19.225 69.410 19.485 73.445 ;
      RECT 19.745 69.410 20.005 73.865 ;
      RECT 21.025 69.410 21.285 74.705 ;
      RECT 22.305 69.410 22.565 73.865 ;
      RECT 23.585 69.410 23.845 74.705 ;
      RECT 24.105 69.410 24.365 73.865 ;
      RECT 25.385 69.410 25.645 75.125 ;
      RECT 26.665 69.410 26.925 73.865 ;
      RECT 27.945 69.410 28.205 75.125 ;
      RECT 28.465 69.410 28.725 73.865 ;
      RECT 29.745 69.410 30.005 74.705 ;
      RECT 31.025 69.410 31.285 73.865 ;
      RECT 32.305 69.410 32.565 74.705 ;
      RECT 32.825 69.410 33.085 73.445 ;
      RECT 34.105 69.410 34.365 73.445 ;
      RECT 35.385 69.410 35.645 73.445 ;
      RECT 36.665 69.410 36.925 73.445 ;
      RECT 15.390 75.265 37.445 75.675 ;
      RECT 17.305 75.815 17.565 76.885 ;
      RECT 34.745 75.815 35.005 76.885 ;
      RECT 21.665 76.235 21.925 76.885 ;
      RECT 26.025 76.235 26.285 76.885 ;
      RECT 30.385 76.235 30.645 76.885 ;
      RECT 16.010 76.885 18.860 77.115 ;
      RECT 20.370 76.885 23.220 77.115 ;
      RECT 24.730 76.885 27.580 77.115 ;
      RECT 29.090 76.885 31.940 77.115 ;
      RECT 33.450 76.885 36.300 77.115 ;
      RECT 15.385 77.450 15.645 81.485 ;
      RECT 16.665 77.450 16.925 81.485 ;
      RECT 17.945 77.450 18.205 81.485 ;
      RECT 19.225 77.450 19.485 81.485 ;
      RECT 19.745 77.450 20.005 81.905 ;
      RECT 21.025 77.450 21.285 82.745 ;
      RECT 22.305 77.450 22.565 81.905 ;
      RECT 23.585 77.450 23.845 82.745 ;
      RECT 24.105 77.450 24.365 81.905 ;
      RECT 25.385 77.450 25.645 82.325 ;
      RECT 26.665 77.450 26.925 81.905 ;
      RECT 27.945 77.450 28.205 82.325 ;
      RECT 28.465 77.450 28.725 81.905 ;
      RECT 29.745 77.450 30.005 82.325 ;
      RECT 31.025 77.450 31.285 81.905 ;
      RECT 32.305 77.450 32.565 82.325 ;
      RECT 32.825 77.450 33.085 81.485 ;
      RECT 34.105 77.450 34.365 81.485 ;
      RECT 35.385 77.450 35.645 81.485 ;
      RECT 36.665 77.450 36.925 81.485 ;
      RECT 12.585 83.565 37.445 83.975 ;
    LAYER met2 ;
      RECT 24.970 0.195 25.470 0.475 ;
      RECT 15.180 0.960 34.330 1.240 ;
      RECT 17.625 1.380 34.330 1.660 ;
      RECT 15.180 7.910 34.330 8.190 ;
      RECT 34.330 7.920 34.365 8.180 ;
      RECT 17.205 8.330 34.330 8.610 ;
      RECT 16.785 8.750 34.330 9.030 ;
      RECT 16.365 9.170 34.330 9.450 ;
      RECT 15.945 9.590 34.330 9.870 ;
      RECT 17.625 10.010 34.330 10.290 ;
      RECT 15.180 11.020 34.330 11.300 ;
      RECT 17.625 11.440 34.330 11.720 ;
      RECT 15.180 17.970 34.330 18.250 ;
      RECT 34.330 17.980 34.365 18.240 ;
      RECT 17.205 18.390 34.330 18.670 ;
      RECT 16.785 18.810 34.330 19.090 ;
      RECT 16.365 19.230 34.330 19.510 ;
      RECT 15.945 19.650 34.330 19.930 ;
      RECT 17.625 20.070 34.330 20.350 ;
      RECT 15.180 21.080 34.330 21.360 ;
      RECT 17.625 21.500 34.330 21.780 ;
      RECT 15.180 28.030 34.330 28.310 ;
      RECT 34.330 28.040 34.365 28.300 ;
      RECT 17.205 28.450 34.330 28.730 ;
      RECT 16.785 28.870 34.330 29.150 ;
      RECT 16.365 29.290 34.330 29.570 ;
      RECT 15.945 29.710 34.330 29.990 ;
      RECT 17.625 30.130 34.330 30.410 ;
      RECT 13.500 39.760 14.000 40.040 ;
      RECT 24.970 39.760 25.470 40.040 ;
      RECT 36.440 39.760 36.940 40.040 ;
      RECT 9.265 40.615 18.235 40.895 ;
      RECT 20.735 40.615 29.705 40.895 ;
      RECT 32.205 40.615 41.175 40.895 ;
      RECT 9.265 41.075 18.235 41.355 ;
      RECT 32.205 41.075 41.175 41.355 ;
      RECT 9.265 41.495 18.235 41.505 ;
      RECT 32.205 41.495 41.175 41.505 ;
      RECT 9.230 41.505 18.270 41.765 ;
      RECT 32.170 41.505 41.210 41.765 ;
      RECT 9.265 41.765 18.235 41.775 ;
      RECT 32.205 41.765 41.175 41.775 ;
      RECT 9.265 41.915 18.235 42.195 ;
      RECT 32.205 41.915 41.175 42.195 ;
      RECT 20.735 42.075 29.705 42.355 ;
      RECT 9.265 42.375 18.235 42.655 ;
      RECT 32.205 42.375 41.175 42.655 ;
      RECT 20.735 42.495 29.705 42.505 ;
      RECT 20.700 42.505 29.740 42.765 ;
      RECT 20.735 42.765 29.705 42.775 ;
      RECT 20.735 42.915 29.705 43.195 ;
      RECT 9.265 43.455 18.235 43.735 ;
      RECT 32.205 43.455 41.175 43.735 ;
      RECT 9.265 43.915 18.235 44.195 ;
      RECT 32.205 43.915 41.175 44.195 ;
      RECT 9.265 44.335 18.235 44.345 ;
      RECT 32.205 44.335 41.175 44.345 ;
      RECT 9.230 44.345 18.270 44.605 ;
      RECT 32.170 44.345 41.210 44.605 ;
      RECT 20.735 44.375 29.705 44.655 ;
      RECT 9.265 44.605 18.235 44.615 ;
      RECT 32.205 44.605 41.175 44.615 ;
      RECT 9.265 44.755 18.235 45.035 ;
      RECT 32.205 44.755 41.175 45.035 ;
      RECT 9.265 45.215 18.235 45.495 ;
      RECT 32.205 45.215 41.175 45.495 ;
      RECT 20.735 45.455 29.705 45.735 ;
      RECT 13.500 46.070 14.000 46.350 ;
      RECT 36.440 46.070 36.940 46.350 ;
      RECT 20.735 46.915 29.705 47.195 ;
      RECT 20.735 47.335 29.705 47.345 ;
      RECT 20.700 47.345 29.740 47.605 ;
      RECT 20.735 47.605 29.705 47.615 ;
      RECT 20.735 47.755 29.705 48.035 ;
      RECT 20.735 49.215 29.705 49.495 ;
      RECT 24.970 50.070 25.470 50.350 ;
      RECT 38.035 58.855 69.405 59.135 ;
      RECT 24.970 58.990 25.470 59.270 ;
      RECT 42.535 59.275 69.405 59.555 ;
      RECT 41.635 59.695 69.405 59.975 ;
      RECT 12.590 59.755 36.920 60.035 ;
      RECT 38.035 60.115 69.405 60.395 ;
      RECT 14.615 60.175 36.920 60.455 ;
      RECT 39.835 60.535 69.405 60.815 ;
      RECT 38.935 60.955 69.405 61.235 ;
      RECT 38.035 61.375 69.405 61.655 ;
      RECT 12.590 65.105 36.920 65.385 ;
      RECT 36.920 65.115 36.955 65.375 ;
      RECT 14.195 65.525 36.920 65.805 ;
      RECT 13.775 65.945 36.920 66.225 ;
      RECT 13.355 66.365 36.920 66.645 ;
      RECT 14.615 66.785 36.920 67.065 ;
      RECT 12.590 67.795 36.920 68.075 ;
      RECT 14.615 68.215 36.920 68.495 ;
      RECT 38.035 69.405 69.405 69.685 ;
      RECT 42.535 69.825 69.405 70.105 ;
      RECT 41.635 70.245 69.405 70.525 ;
      RECT 38.035 70.665 69.405 70.945 ;
      RECT 39.835 71.085 69.405 71.365 ;
      RECT 38.935 71.505 69.405 71.785 ;
      RECT 38.035 71.925 69.405 72.205 ;
      RECT 12.590 73.145 36.920 73.425 ;
      RECT 36.920 73.155 36.955 73.415 ;
      RECT 14.195 73.565 36.920 73.845 ;
      RECT 13.775 73.985 36.920 74.265 ;
      RECT 13.355 74.405 36.920 74.685 ;
      RECT 14.615 74.825 36.920 75.105 ;
      RECT 12.590 75.835 36.920 76.115 ;
      RECT 14.615 76.255 36.920 76.535 ;
      RECT 38.035 79.955 69.405 80.235 ;
      RECT 42.535 80.375 69.405 80.655 ;
      RECT 41.635 80.795 69.405 81.075 ;
      RECT 12.590 81.185 36.920 81.465 ;
      RECT 36.920 81.195 36.955 81.455 ;
      RECT 38.035 81.215 69.405 81.495 ;
      RECT 14.195 81.605 36.920 81.885 ;
      RECT 39.835 81.635 69.405 81.915 ;
      RECT 13.775 82.025 36.920 82.305 ;
      RECT 38.935 82.055 69.405 82.335 ;
      RECT 13.355 82.445 36.920 82.725 ;
      RECT 38.035 82.475 69.405 82.755 ;
      RECT 14.615 82.865 36.920 83.145 ;
      RECT 38.035 90.505 69.405 90.785 ;
      RECT 42.535 90.925 69.405 91.205 ;
      RECT 41.635 91.345 69.405 91.625 ;
      RECT 38.035 91.765 69.405 92.045 ;
      RECT 39.835 92.185 69.405 92.465 ;
      RECT 38.935 92.605 69.405 92.885 ;
      RECT 38.035 93.025 69.405 93.305 ;
      RECT 38.035 101.055 69.405 101.335 ;
      RECT 42.535 101.475 69.405 101.755 ;
      RECT 41.635 101.895 69.405 102.175 ;
      RECT 38.035 102.315 69.405 102.595 ;
      RECT 39.835 102.735 69.405 103.015 ;
      RECT 38.935 103.155 69.405 103.435 ;
      RECT 38.035 103.575 69.405 103.855 ;
    LAYER met3 ;
      RECT 24.970 0.000 25.470 0.500 ;
      RECT 18.425 1.270 18.925 1.770 ;
      RECT 22.025 8.220 22.525 8.720 ;
      RECT 19.325 8.640 19.825 9.140 ;
      RECT 20.225 9.060 20.725 9.560 ;
      RECT 21.125 9.480 21.625 9.980 ;
      RECT 18.430 31.665 18.920 32.155 ;
      RECT 1.190 31.720 18.430 32.100 ;
      RECT 4.895 32.455 5.385 32.510 ;
      RECT 22.030 32.455 22.520 32.510 ;
      RECT 24.975 32.455 25.465 32.945 ;
      RECT 1.190 32.510 24.975 32.890 ;
      RECT 4.895 32.890 5.385 32.945 ;
      RECT 22.030 32.890 22.520 32.945 ;
      RECT 4.105 33.245 4.595 33.300 ;
      RECT 20.230 33.245 20.720 33.735 ;
      RECT 4.105 33.300 20.230 33.680 ;
      RECT 4.105 33.680 4.595 33.735 ;
      RECT 3.315 34.035 3.805 34.090 ;
      RECT 21.130 34.035 21.620 34.525 ;
      RECT 3.315 34.090 21.130 34.470 ;
      RECT 3.315 34.470 3.805 34.525 ;
      RECT 1.735 34.825 2.225 34.880 ;
      RECT 19.330 34.825 19.820 35.315 ;
      RECT 1.735 34.880 19.330 35.260 ;
      RECT 1.735 35.260 2.225 35.315 ;
      RECT 23.175 35.615 23.665 36.105 ;
      RECT 1.190 35.670 23.175 36.050 ;
      RECT 26.775 36.405 27.265 36.895 ;
      RECT 1.190 36.460 26.775 36.840 ;
      RECT 4.105 37.195 4.595 37.250 ;
      RECT 13.505 37.195 13.995 37.685 ;
      RECT 4.105 37.250 13.505 37.630 ;
      RECT 4.105 37.630 4.595 37.685 ;
      RECT 3.315 37.985 3.805 38.040 ;
      RECT 36.445 37.985 36.935 38.475 ;
      RECT 3.315 38.040 36.445 38.420 ;
      RECT 3.315 38.420 3.805 38.475 ;
      RECT 1.735 38.775 2.225 38.830 ;
      RECT 24.975 38.775 25.465 39.265 ;
      RECT 1.735 38.830 24.975 39.210 ;
      RECT 1.735 39.210 2.225 39.265 ;
      RECT 13.500 39.565 14.000 40.065 ;
      RECT 24.970 39.565 25.470 40.065 ;
      RECT 36.440 39.565 36.940 40.065 ;
      RECT 11.700 40.505 12.200 41.005 ;
      RECT 23.170 40.505 23.670 41.005 ;
      RECT 34.640 40.505 35.140 41.005 ;
      RECT 9.265 40.570 9.635 43.780 ;
      RECT 20.735 40.570 21.105 45.780 ;
      RECT 32.205 40.570 32.575 43.780 ;
      RECT 12.600 40.965 13.100 41.465 ;
      RECT 35.540 40.965 36.040 41.465 ;
      RECT 9.935 41.030 10.305 44.240 ;
      RECT 32.875 41.030 33.245 44.240 ;
      RECT 13.500 41.385 14.000 41.885 ;
      RECT 36.440 41.385 36.940 41.885 ;
      RECT 10.605 41.450 10.975 44.660 ;
      RECT 16.525 41.450 16.895 44.660 ;
      RECT 33.545 41.450 33.915 44.660 ;
      RECT 39.465 41.450 39.835 44.660 ;
      RECT 17.195 41.870 17.565 45.080 ;
      RECT 40.135 41.870 40.505 45.080 ;
      RECT 24.070 41.965 24.570 42.465 ;
      RECT 21.405 42.030 21.775 47.240 ;
      RECT 17.865 42.330 18.235 45.540 ;
      RECT 40.805 42.330 41.175 45.540 ;
      RECT 24.970 42.385 25.470 42.885 ;
      RECT 22.075 42.450 22.445 47.660 ;
      RECT 27.995 42.450 28.365 47.660 ;
      RECT 28.665 42.870 29.035 48.080 ;
      RECT 13.500 44.225 14.000 44.725 ;
      RECT 36.440 44.225 36.940 44.725 ;
      RECT 29.335 44.330 29.705 49.540 ;
      RECT 14.400 44.645 14.900 45.145 ;
      RECT 37.340 44.645 37.840 45.145 ;
      RECT 15.300 45.105 15.800 45.605 ;
      RECT 38.240 45.105 38.740 45.605 ;
      RECT 13.500 46.045 14.000 46.545 ;
      RECT 36.440 46.045 36.940 46.545 ;
      RECT 24.970 47.225 25.470 47.725 ;
      RECT 25.870 47.645 26.370 48.145 ;
      RECT 26.770 49.105 27.270 49.605 ;
      RECT 24.970 50.045 25.470 50.545 ;
      RECT 7.265 50.845 7.755 50.900 ;
      RECT 11.705 50.845 12.195 50.900 ;
      RECT 25.875 50.845 26.365 51.335 ;
      RECT 1.190 50.900 25.875 51.280 ;
      RECT 7.265 51.280 7.755 51.335 ;
      RECT 11.705 51.280 12.195 51.335 ;
      RECT 6.475 51.635 6.965 51.690 ;
      RECT 24.075 51.635 24.565 51.690 ;
      RECT 34.645 51.635 35.135 52.125 ;
      RECT 1.190 51.690 34.645 52.070 ;
      RECT 6.475 52.070 6.965 52.125 ;
      RECT 24.075 52.070 24.565 52.125 ;
      RECT 15.305 52.425 15.795 52.480 ;
      RECT 38.245 52.425 38.735 52.915 ;
      RECT 1.190 52.480 38.245 52.860 ;
      RECT 15.305 52.860 15.795 52.915 ;
      RECT 5.685 53.215 6.175 53.270 ;
      RECT 12.605 53.215 13.095 53.270 ;
      RECT 35.545 53.215 36.035 53.705 ;
      RECT 1.190 53.270 35.545 53.650 ;
      RECT 5.685 53.650 6.175 53.705 ;
      RECT 12.605 53.650 13.095 53.705 ;
      RECT 4.895 54.005 5.385 54.060 ;
      RECT 13.505 54.005 13.995 54.060 ;
      RECT 24.975 54.005 25.465 54.060 ;
      RECT 36.445 54.005 36.935 54.495 ;
      RECT 4.895 54.060 36.445 54.440 ;
      RECT 4.895 54.440 5.385 54.495 ;
      RECT 13.505 54.440 13.995 54.495 ;
      RECT 24.975 54.440 25.465 54.495 ;
      RECT 2.525 54.795 3.015 54.850 ;
      RECT 14.405 54.795 14.895 54.850 ;
      RECT 37.345 54.795 37.835 55.285 ;
      RECT 2.525 54.850 37.345 55.230 ;
      RECT 2.525 55.230 3.015 55.285 ;
      RECT 14.405 55.230 14.895 55.285 ;
      RECT 7.265 55.585 7.755 55.640 ;
      RECT 17.220 55.585 17.710 55.640 ;
      RECT 42.540 55.585 43.030 56.075 ;
      RECT 7.265 55.640 42.540 56.020 ;
      RECT 7.265 56.020 7.755 56.075 ;
      RECT 17.220 56.020 17.710 56.075 ;
      RECT 6.475 56.375 6.965 56.430 ;
      RECT 16.320 56.375 16.810 56.430 ;
      RECT 39.840 56.375 40.330 56.865 ;
      RECT 6.475 56.430 39.840 56.810 ;
      RECT 6.475 56.810 6.965 56.865 ;
      RECT 16.320 56.810 16.810 56.865 ;
      RECT 5.685 57.165 6.175 57.220 ;
      RECT 18.120 57.165 18.610 57.220 ;
      RECT 24.975 57.165 25.465 57.220 ;
      RECT 38.040 57.165 38.530 57.655 ;
      RECT 5.685 57.220 38.040 57.600 ;
      RECT 5.685 57.600 6.175 57.655 ;
      RECT 18.120 57.600 18.610 57.655 ;
      RECT 24.975 57.600 25.465 57.655 ;
      RECT 2.525 57.955 3.015 58.010 ;
      RECT 15.420 57.955 15.910 58.010 ;
      RECT 38.940 57.955 39.430 58.010 ;
      RECT 41.640 57.955 42.130 58.445 ;
      RECT 2.525 58.010 41.640 58.390 ;
      RECT 2.525 58.390 3.015 58.445 ;
      RECT 15.420 58.390 15.910 58.445 ;
      RECT 38.940 58.390 39.430 58.445 ;
      RECT 38.035 58.745 38.535 59.245 ;
      RECT 24.970 58.795 25.470 59.295 ;
      RECT 42.535 59.165 43.035 59.665 ;
      RECT 41.635 59.585 42.135 60.085 ;
      RECT 15.415 60.065 15.915 60.565 ;
      RECT 39.835 60.425 40.335 60.925 ;
      RECT 38.935 60.845 39.435 61.345 ;
      RECT 47.100 61.265 47.600 62.965 ;
      RECT 53.430 61.265 53.930 62.965 ;
      RECT 59.760 61.265 60.260 62.965 ;
      RECT 66.090 61.265 66.590 62.965 ;
      RECT 45.285 62.965 50.415 68.095 ;
      RECT 51.615 62.965 56.745 68.095 ;
      RECT 57.945 62.965 63.075 68.095 ;
      RECT 64.275 62.965 69.405 68.095 ;
      RECT 18.115 65.415 18.615 65.915 ;
      RECT 16.315 65.835 16.815 66.335 ;
      RECT 17.215 66.255 17.715 66.755 ;
      RECT 48.100 69.295 48.600 69.795 ;
      RECT 54.430 69.295 54.930 69.795 ;
      RECT 60.760 69.295 61.260 69.795 ;
      RECT 67.090 69.295 67.590 69.795 ;
      RECT 53.430 70.135 53.930 73.515 ;
      RECT 59.760 71.395 60.260 73.515 ;
      RECT 47.100 71.815 47.600 73.515 ;
      RECT 66.090 71.815 66.590 73.515 ;
      RECT 45.285 73.515 50.415 78.645 ;
      RECT 51.615 73.515 56.745 78.645 ;
      RECT 57.945 73.515 63.075 78.645 ;
      RECT 64.275 73.515 69.405 78.645 ;
      RECT 48.100 79.845 48.600 80.345 ;
      RECT 67.090 79.845 67.590 80.345 ;
      RECT 54.430 80.265 54.930 80.765 ;
      RECT 59.760 80.265 60.260 84.065 ;
      RECT 53.430 81.525 53.930 84.065 ;
      RECT 60.760 81.525 61.260 82.025 ;
      RECT 47.100 82.365 47.600 84.065 ;
      RECT 66.090 82.365 66.590 84.065 ;
      RECT 45.285 84.065 50.415 89.195 ;
      RECT 51.615 84.065 56.745 89.195 ;
      RECT 57.945 84.065 63.075 89.195 ;
      RECT 64.275 84.065 69.405 89.195 ;
      RECT 48.100 90.395 48.600 90.895 ;
      RECT 67.090 90.395 67.590 90.895 ;
      RECT 60.760 91.235 61.260 91.735 ;
      RECT 54.430 92.495 54.930 92.995 ;
      RECT 47.100 92.915 47.600 94.615 ;
      RECT 53.430 92.915 53.930 94.615 ;
      RECT 59.760 92.915 60.260 94.615 ;
      RECT 66.090 92.915 66.590 94.615 ;
      RECT 45.285 94.615 50.415 99.745 ;
      RECT 51.615 94.615 56.745 99.745 ;
      RECT 57.945 94.615 63.075 99.745 ;
      RECT 64.275 94.615 69.405 99.745 ;
      RECT 48.100 100.945 48.600 101.445 ;
      RECT 54.430 100.945 54.930 101.445 ;
      RECT 60.760 100.945 61.260 101.445 ;
      RECT 67.090 100.945 67.590 101.445 ;
    LAYER met4 ;
      RECT 24.975 0.005 25.465 0.495 ;
      RECT 25.055 0.495 25.385 32.455 ;
      RECT 18.430 1.275 18.920 1.765 ;
      RECT 18.510 1.765 18.840 31.665 ;
      RECT 22.030 8.225 22.520 8.715 ;
      RECT 19.330 8.645 19.820 9.135 ;
      RECT 22.110 8.715 22.440 32.455 ;
      RECT 20.230 9.065 20.720 9.555 ;
      RECT 19.410 9.135 19.740 34.825 ;
      RECT 21.130 9.485 21.620 9.975 ;
      RECT 20.310 9.555 20.640 33.245 ;
      RECT 21.210 9.975 21.540 34.035 ;
      RECT 18.430 31.665 18.920 32.155 ;
      RECT 4.895 32.455 5.385 32.945 ;
      RECT 22.030 32.455 22.520 32.945 ;
      RECT 24.975 32.455 25.465 32.945 ;
      RECT 4.975 32.945 5.305 54.005 ;
      RECT 4.105 33.245 4.595 33.735 ;
      RECT 20.230 33.245 20.720 33.735 ;
      RECT 4.185 33.735 4.515 37.195 ;
      RECT 3.315 34.035 3.805 34.525 ;
      RECT 21.130 34.035 21.620 34.525 ;
      RECT 3.395 34.525 3.725 37.985 ;
      RECT 1.735 34.825 2.225 35.315 ;
      RECT 19.330 34.825 19.820 35.315 ;
      RECT 1.815 35.315 2.145 38.775 ;
      RECT 23.175 35.615 23.665 36.105 ;
      RECT 23.255 36.105 23.585 40.510 ;
      RECT 26.775 36.405 27.265 36.895 ;
      RECT 26.855 36.895 27.185 49.110 ;
      RECT 4.105 37.195 4.595 37.685 ;
      RECT 13.505 37.195 13.995 37.685 ;
      RECT 13.585 37.685 13.915 41.390 ;
      RECT 3.315 37.985 3.805 38.475 ;
      RECT 36.445 37.985 36.935 38.475 ;
      RECT 36.525 38.475 36.855 41.390 ;
      RECT 1.735 38.775 2.225 39.265 ;
      RECT 24.975 38.775 25.465 39.265 ;
      RECT 25.055 39.265 25.385 42.390 ;
      RECT 11.705 40.510 12.195 41.000 ;
      RECT 23.175 40.510 23.665 41.000 ;
      RECT 34.645 40.510 35.135 41.000 ;
      RECT 12.605 40.970 13.095 41.460 ;
      RECT 35.545 40.970 36.035 41.460 ;
      RECT 11.785 41.000 12.115 50.845 ;
      RECT 34.725 41.000 35.055 51.635 ;
      RECT 13.505 41.390 13.995 41.880 ;
      RECT 36.445 41.390 36.935 41.880 ;
      RECT 12.685 41.460 13.015 53.215 ;
      RECT 35.625 41.460 35.955 53.215 ;
      RECT 24.075 41.970 24.565 42.460 ;
      RECT 24.975 42.390 25.465 42.880 ;
      RECT 24.155 42.460 24.485 51.635 ;
      RECT 14.405 44.650 14.895 45.140 ;
      RECT 37.345 44.650 37.835 45.140 ;
      RECT 15.305 45.110 15.795 45.600 ;
      RECT 38.245 45.110 38.735 45.600 ;
      RECT 14.485 45.140 14.815 54.795 ;
      RECT 37.425 45.140 37.755 54.795 ;
      RECT 15.385 45.600 15.715 52.425 ;
      RECT 38.325 45.600 38.655 52.425 ;
      RECT 13.505 46.050 13.995 46.540 ;
      RECT 36.445 46.050 36.935 46.540 ;
      RECT 13.585 46.540 13.915 54.005 ;
      RECT 36.525 46.540 36.855 54.005 ;
      RECT 25.875 47.650 26.365 48.140 ;
      RECT 25.955 48.140 26.285 50.845 ;
      RECT 26.775 49.110 27.265 49.600 ;
      RECT 24.975 50.050 25.465 50.540 ;
      RECT 25.055 50.540 25.385 54.005 ;
      RECT 7.265 50.845 7.755 51.335 ;
      RECT 11.705 50.845 12.195 51.335 ;
      RECT 25.875 50.845 26.365 51.335 ;
      RECT 7.345 51.335 7.675 55.585 ;
      RECT 6.475 51.635 6.965 52.125 ;
      RECT 24.075 51.635 24.565 52.125 ;
      RECT 34.645 51.635 35.135 52.125 ;
      RECT 6.555 52.125 6.885 56.375 ;
      RECT 15.305 52.425 15.795 52.915 ;
      RECT 38.245 52.425 38.735 52.915 ;
      RECT 5.685 53.215 6.175 53.705 ;
      RECT 12.605 53.215 13.095 53.705 ;
      RECT 35.545 53.215 36.035 53.705 ;
      RECT 5.765 53.705 6.095 57.165 ;
      RECT 4.895 54.005 5.385 54.495 ;
      RECT 13.505 54.005 13.995 54.495 ;
      RECT 24.975 54.005 25.465 54.495 ;
      RECT 36.445 54.005 36.935 54.495 ;
      RECT 2.525 54.795 3.015 55.285 ;
      RECT 14.405 54.795 14.895 55.285 ;
      RECT 37.345 54.795 37.835 55.285 ;
      RECT 2.605 55.285 2.935 57.955 ;
      RECT 7.265 55.585 7.755 56.075 ;
      RECT 17.220 55.585 17.710 56.075 ;
      RECT 42.540 55.585 43.030 56.075 ;
      RECT 17.300 56.075 17.630 66.260 ;
      RECT 42.620 56.075 42.950 59.170 ;
      RECT 6.475 56.375 6.965 56.865 ;
      RECT 16.320 56.375 16.810 56.865 ;
      RECT 39.840 56.375 40.330 56.865 ;
      RECT 16.400 56.865 16.730 65.840 ;
      RECT 39.920 56.865 40.250 60.430 ;
      RECT 5.685 57.165 6.175 57.655 ;
      RECT 18.120 57.165 18.610 57.655 ;
      RECT 24.975 57.165 25.465 57.655 ;
      RECT 38.040 57.165 38.530 57.655 ;
      RECT 18.200 57.655 18.530 65.420 ;
      RECT 25.055 57.655 25.385 58.800 ;
      RECT 38.120 57.655 38.450 58.750 ;
      RECT 2.525 57.955 3.015 58.445 ;
      RECT 15.420 57.955 15.910 58.445 ;
      RECT 38.940 57.955 39.430 58.445 ;
      RECT 41.640 57.955 42.130 58.445 ;
      RECT 15.500 58.445 15.830 60.070 ;
      RECT 39.020 58.445 39.350 60.850 ;
      RECT 41.720 58.445 42.050 59.590 ;
      RECT 38.040 58.750 38.530 59.240 ;
      RECT 24.975 58.800 25.465 59.290 ;
      RECT 42.540 59.170 43.030 59.660 ;
      RECT 41.640 59.590 42.130 60.080 ;
      RECT 15.420 60.070 15.910 60.560 ;
      RECT 39.840 60.430 40.330 60.920 ;
      RECT 38.940 60.850 39.430 61.340 ;
      RECT 45.425 63.105 50.275 67.955 ;
      RECT 51.755 63.105 56.605 67.955 ;
      RECT 58.085 63.105 62.935 67.955 ;
      RECT 64.415 63.105 69.265 67.955 ;
      RECT 18.120 65.420 18.610 65.910 ;
      RECT 16.320 65.840 16.810 66.330 ;
      RECT 17.220 66.260 17.710 66.750 ;
      RECT 48.100 67.955 48.600 69.795 ;
      RECT 54.430 67.955 54.930 69.795 ;
      RECT 60.760 67.955 61.260 69.795 ;
      RECT 67.090 67.955 67.590 69.795 ;
      RECT 45.425 73.655 50.275 78.505 ;
      RECT 51.755 73.655 56.605 78.505 ;
      RECT 58.085 73.655 62.935 78.505 ;
      RECT 64.415 73.655 69.265 78.505 ;
      RECT 48.100 78.505 48.600 80.345 ;
      RECT 54.430 78.505 54.930 80.765 ;
      RECT 60.760 78.505 61.260 82.025 ;
      RECT 67.090 78.505 67.590 80.345 ;
      RECT 45.425 84.205 50.275 89.055 ;
      RECT 51.755 84.205 56.605 89.055 ;
      RECT 58.085 84.205 62.935 89.055 ;
      RECT 64.415 84.205 69.265 89.055 ;
      RECT 48.100 89.055 48.600 90.895 ;
      RECT 54.430 89.055 54.930 92.995 ;
      RECT 60.760 89.055 61.260 91.735 ;
      RECT 67.090 89.055 67.590 90.895 ;
      RECT 45.425 94.755 50.275 99.605 ;
      RECT 51.755 94.755 56.605 99.605 ;
      RECT 58.085 94.755 62.935 99.605 ;
      RECT 64.415 94.755 69.265 99.605 ;
      RECT 48.100 99.605 48.600 101.445 ;
      RECT 54.430 99.605 54.930 101.445 ;
      RECT 60.760 99.605 61.260 101.445 ;
      RECT 67.090 99.605 67.590 101.445 ;
  END
END ota1

END LIBRARY
