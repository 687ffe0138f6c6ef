# ota1, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ota1 0 0 ;
  SIZE 67.055 BY 103.875 ;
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
        RECT 65.865 50.900 67.055 51.280 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 65.865 51.690 67.055 52.070 ;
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
      RECT 9.645 0.130 29.735 0.540 ;
      RECT 9.645 0.540 10.055 30.830 ;
      RECT 29.325 0.540 29.735 30.830 ;
      RECT 13.470 2.040 13.800 2.210 ;
      RECT 15.270 2.040 15.600 2.210 ;
      RECT 17.070 2.040 17.400 2.210 ;
      RECT 18.870 2.040 19.200 2.210 ;
      RECT 20.670 2.040 21.000 2.210 ;
      RECT 22.470 2.040 22.800 2.210 ;
      RECT 24.270 2.040 24.600 2.210 ;
      RECT 26.070 2.040 26.400 2.210 ;
      RECT 27.870 2.040 28.200 2.210 ;
      RECT 12.910 2.585 13.080 7.335 ;
      RECT 14.190 2.585 14.360 7.335 ;
      RECT 14.710 2.585 14.880 7.335 ;
      RECT 15.990 2.585 16.160 7.335 ;
      RECT 16.510 2.585 16.680 7.335 ;
      RECT 17.790 2.585 17.960 7.335 ;
      RECT 18.310 2.585 18.480 7.335 ;
      RECT 19.590 2.585 19.760 7.335 ;
      RECT 20.110 2.585 20.280 7.335 ;
      RECT 21.390 2.585 21.560 7.335 ;
      RECT 21.910 2.585 22.080 7.335 ;
      RECT 23.190 2.585 23.360 7.335 ;
      RECT 23.710 2.585 23.880 7.335 ;
      RECT 24.990 2.585 25.160 7.335 ;
      RECT 25.510 2.585 25.680 7.335 ;
      RECT 26.790 2.585 26.960 7.335 ;
      RECT 27.310 2.585 27.480 7.335 ;
      RECT 28.590 2.585 28.760 7.335 ;
      RECT 12.870 10.450 28.800 10.860 ;
      RECT 13.470 12.100 13.800 12.270 ;
      RECT 15.270 12.100 15.600 12.270 ;
      RECT 17.070 12.100 17.400 12.270 ;
      RECT 18.870 12.100 19.200 12.270 ;
      RECT 20.670 12.100 21.000 12.270 ;
      RECT 22.470 12.100 22.800 12.270 ;
      RECT 24.270 12.100 24.600 12.270 ;
      RECT 26.070 12.100 26.400 12.270 ;
      RECT 27.870 12.100 28.200 12.270 ;
      RECT 12.910 12.645 13.080 17.395 ;
      RECT 14.190 12.645 14.360 17.395 ;
      RECT 14.710 12.645 14.880 17.395 ;
      RECT 15.990 12.645 16.160 17.395 ;
      RECT 16.510 12.645 16.680 17.395 ;
      RECT 17.790 12.645 17.960 17.395 ;
      RECT 18.310 12.645 18.480 17.395 ;
      RECT 19.590 12.645 19.760 17.395 ;
      RECT 20.110 12.645 20.280 17.395 ;
      RECT 21.390 12.645 21.560 17.395 ;
      RECT 21.910 12.645 22.080 17.395 ;
      RECT 23.190 12.645 23.360 17.395 ;
      RECT 23.710 12.645 23.880 17.395 ;
      RECT 24.990 12.645 25.160 17.395 ;
      RECT 25.510 12.645 25.680 17.395 ;
      RECT 26.790 12.645 26.960 17.395 ;
      RECT 27.310 12.645 27.480 17.395 ;
      RECT 28.590 12.645 28.760 17.395 ;
      RECT 12.870 20.510 28.800 20.920 ;
      RECT 13.470 22.160 13.800 22.330 ;
      RECT 15.270 22.160 15.600 22.330 ;
      RECT 17.070 22.160 17.400 22.330 ;
      RECT 18.870 22.160 19.200 22.330 ;
      RECT 20.670 22.160 21.000 22.330 ;
      RECT 22.470 22.160 22.800 22.330 ;
      RECT 24.270 22.160 24.600 22.330 ;
      RECT 26.070 22.160 26.400 22.330 ;
      RECT 27.870 22.160 28.200 22.330 ;
      RECT 12.910 22.705 13.080 27.455 ;
      RECT 14.190 22.705 14.360 27.455 ;
      RECT 14.710 22.705 14.880 27.455 ;
      RECT 15.990 22.705 16.160 27.455 ;
      RECT 16.510 22.705 16.680 27.455 ;
      RECT 17.790 22.705 17.960 27.455 ;
      RECT 18.310 22.705 18.480 27.455 ;
      RECT 19.590 22.705 19.760 27.455 ;
      RECT 20.110 22.705 20.280 27.455 ;
      RECT 21.390 22.705 21.560 27.455 ;
      RECT 21.910 22.705 22.080 27.455 ;
      RECT 23.190 22.705 23.360 27.455 ;
      RECT 23.710 22.705 23.880 27.455 ;
      RECT 24.990 22.705 25.160 27.455 ;
      RECT 25.510 22.705 25.680 27.455 ;
      RECT 26.790 22.705 26.960 27.455 ;
      RECT 27.310 22.705 27.480 27.455 ;
      RECT 28.590 22.705 28.760 27.455 ;
      RECT 9.645 30.830 29.735 31.240 ;
      RECT 2.800 39.695 13.640 40.105 ;
      RECT 14.270 39.695 25.110 40.105 ;
      RECT 25.740 39.695 36.580 40.105 ;
      RECT 2.800 40.105 3.210 46.005 ;
      RECT 13.230 40.105 13.640 46.415 ;
      RECT 14.270 40.105 14.680 50.005 ;
      RECT 24.700 40.105 25.110 50.415 ;
      RECT 25.740 40.105 26.150 46.005 ;
      RECT 36.170 40.105 36.580 46.415 ;
      RECT 3.775 40.590 4.585 40.920 ;
      RECT 11.855 40.590 12.665 40.920 ;
      RECT 15.245 40.590 16.055 40.920 ;
      RECT 23.325 40.590 24.135 40.920 ;
      RECT 26.715 40.590 27.525 40.920 ;
      RECT 34.795 40.590 35.605 40.920 ;
      RECT 5.615 40.670 5.945 40.840 ;
      RECT 10.495 40.670 10.825 40.840 ;
      RECT 17.085 40.670 17.415 40.840 ;
      RECT 21.965 40.670 22.295 40.840 ;
      RECT 28.555 40.670 28.885 40.840 ;
      RECT 33.435 40.670 33.765 40.840 ;
      RECT 3.775 40.920 3.945 42.350 ;
      RECT 12.495 40.920 12.665 42.350 ;
      RECT 15.245 40.920 15.415 44.350 ;
      RECT 23.965 40.920 24.135 44.350 ;
      RECT 26.715 40.920 26.885 42.350 ;
      RECT 35.435 40.920 35.605 42.350 ;
      RECT 16.525 41.280 16.695 43.990 ;
      RECT 17.805 41.280 17.975 43.990 ;
      RECT 18.325 41.280 18.495 43.990 ;
      RECT 19.605 41.280 19.775 43.990 ;
      RECT 20.885 41.280 21.055 43.990 ;
      RECT 21.405 41.280 21.575 43.990 ;
      RECT 22.685 41.280 22.855 43.990 ;
      RECT 5.055 41.300 5.225 41.970 ;
      RECT 6.335 41.300 6.505 41.970 ;
      RECT 6.855 41.300 7.025 41.970 ;
      RECT 8.135 41.300 8.305 41.970 ;
      RECT 9.415 41.300 9.585 41.970 ;
      RECT 9.935 41.300 10.105 41.970 ;
      RECT 11.215 41.300 11.385 41.970 ;
      RECT 27.995 41.300 28.165 41.970 ;
      RECT 29.275 41.300 29.445 41.970 ;
      RECT 29.795 41.300 29.965 41.970 ;
      RECT 31.075 41.300 31.245 41.970 ;
      RECT 32.355 41.300 32.525 41.970 ;
      RECT 32.875 41.300 33.045 41.970 ;
      RECT 34.155 41.300 34.325 41.970 ;
      RECT 3.775 42.350 4.585 42.680 ;
      RECT 11.855 42.350 12.665 42.680 ;
      RECT 26.715 42.350 27.525 42.680 ;
      RECT 34.795 42.350 35.605 42.680 ;
      RECT 7.415 42.430 9.025 42.600 ;
      RECT 30.355 42.430 31.965 42.600 ;
      RECT 3.735 42.850 12.705 43.260 ;
      RECT 26.675 42.850 35.645 43.260 ;
      RECT 3.775 43.430 4.585 43.760 ;
      RECT 11.855 43.430 12.665 43.760 ;
      RECT 26.715 43.430 27.525 43.760 ;
      RECT 34.795 43.430 35.605 43.760 ;
      RECT 7.415 43.510 9.025 43.680 ;
      RECT 30.355 43.510 31.965 43.680 ;
      RECT 3.775 43.760 3.945 45.190 ;
      RECT 12.495 43.760 12.665 45.190 ;
      RECT 26.715 43.760 26.885 45.190 ;
      RECT 35.435 43.760 35.605 45.190 ;
      RECT 5.055 44.140 5.225 44.810 ;
      RECT 6.335 44.140 6.505 44.810 ;
      RECT 6.855 44.140 7.025 44.810 ;
      RECT 8.135 44.140 8.305 44.810 ;
      RECT 9.415 44.140 9.585 44.810 ;
      RECT 9.935 44.140 10.105 44.810 ;
      RECT 11.215 44.140 11.385 44.810 ;
      RECT 27.995 44.140 28.165 44.810 ;
      RECT 29.275 44.140 29.445 44.810 ;
      RECT 29.795 44.140 29.965 44.810 ;
      RECT 31.075 44.140 31.245 44.810 ;
      RECT 32.355 44.140 32.525 44.810 ;
      RECT 32.875 44.140 33.045 44.810 ;
      RECT 34.155 44.140 34.325 44.810 ;
      RECT 15.245 44.350 16.055 44.680 ;
      RECT 23.325 44.350 24.135 44.680 ;
      RECT 18.885 44.430 20.495 44.600 ;
      RECT 15.205 44.850 24.175 45.260 ;
      RECT 3.775 45.190 4.585 45.520 ;
      RECT 11.855 45.190 12.665 45.520 ;
      RECT 26.715 45.190 27.525 45.520 ;
      RECT 34.795 45.190 35.605 45.520 ;
      RECT 5.615 45.270 5.945 45.440 ;
      RECT 10.495 45.270 10.825 45.440 ;
      RECT 28.555 45.270 28.885 45.440 ;
      RECT 33.435 45.270 33.765 45.440 ;
      RECT 15.245 45.430 16.055 45.760 ;
      RECT 23.325 45.430 24.135 45.760 ;
      RECT 18.885 45.510 20.495 45.680 ;
      RECT 15.245 45.760 15.415 49.190 ;
      RECT 23.965 45.760 24.135 49.190 ;
      RECT 2.800 46.005 13.230 46.415 ;
      RECT 25.740 46.005 36.170 46.415 ;
      RECT 16.525 46.120 16.695 48.830 ;
      RECT 17.805 46.120 17.975 48.830 ;
      RECT 18.325 46.120 18.495 48.830 ;
      RECT 19.605 46.120 19.775 48.830 ;
      RECT 20.885 46.120 21.055 48.830 ;
      RECT 21.405 46.120 21.575 48.830 ;
      RECT 22.685 46.120 22.855 48.830 ;
      RECT 15.245 49.190 16.055 49.520 ;
      RECT 23.325 49.190 24.135 49.520 ;
      RECT 17.085 49.270 17.415 49.440 ;
      RECT 21.965 49.270 22.295 49.440 ;
      RECT 14.270 50.005 24.700 50.415 ;
      RECT 7.055 58.925 32.325 59.335 ;
      RECT 7.055 59.335 7.465 83.565 ;
      RECT 31.915 59.335 32.325 83.975 ;
      RECT 10.460 60.835 13.350 61.005 ;
      RECT 14.820 60.835 17.710 61.005 ;
      RECT 19.180 60.835 22.070 61.005 ;
      RECT 23.540 60.835 26.430 61.005 ;
      RECT 27.900 60.835 30.790 61.005 ;
      RECT 9.900 61.260 10.070 64.650 ;
      RECT 11.180 61.260 11.350 64.650 ;
      RECT 12.460 61.260 12.630 64.650 ;
      RECT 13.740 61.260 13.910 64.650 ;
      RECT 14.260 61.260 14.430 64.650 ;
      RECT 15.540 61.260 15.710 64.650 ;
      RECT 16.820 61.260 16.990 64.650 ;
      RECT 18.100 61.260 18.270 64.650 ;
      RECT 18.620 61.260 18.790 64.650 ;
      RECT 19.900 61.260 20.070 64.650 ;
      RECT 21.180 61.260 21.350 64.650 ;
      RECT 22.460 61.260 22.630 64.650 ;
      RECT 22.980 61.260 23.150 64.650 ;
      RECT 24.260 61.260 24.430 64.650 ;
      RECT 25.540 61.260 25.710 64.650 ;
      RECT 26.820 61.260 26.990 64.650 ;
      RECT 27.340 61.260 27.510 64.650 ;
      RECT 28.620 61.260 28.790 64.650 ;
      RECT 29.900 61.260 30.070 64.650 ;
      RECT 31.180 61.260 31.350 64.650 ;
      RECT 9.860 67.225 31.390 67.635 ;
      RECT 10.460 68.875 13.350 69.045 ;
      RECT 14.820 68.875 17.710 69.045 ;
      RECT 19.180 68.875 22.070 69.045 ;
      RECT 23.540 68.875 26.430 69.045 ;
      RECT 27.900 68.875 30.790 69.045 ;
      RECT 9.900 69.300 10.070 72.690 ;
      RECT 11.180 69.300 11.350 72.690 ;
      RECT 12.460 69.300 12.630 72.690 ;
      RECT 13.740 69.300 13.910 72.690 ;
      RECT 14.260 69.300 14.430 72.690 ;
      RECT 15.540 69.300 15.710 72.690 ;
      RECT 16.820 69.300 16.990 72.690 ;
      RECT 18.100 69.300 18.270 72.690 ;
      RECT 18.620 69.300 18.790 72.690 ;
      RECT 19.900 69.300 20.070 72.690 ;
      RECT 21.180 69.300 21.350 72.690 ;
      RECT 22.460 69.300 22.630 72.690 ;
      RECT 22.980 69.300 23.150 72.690 ;
      RECT 24.260 69.300 24.430 72.690 ;
      RECT 25.540 69.300 25.710 72.690 ;
      RECT 26.820 69.300 26.990 72.690 ;
      RECT 27.340 69.300 27.510 72.690 ;
      RECT 28.620 69.300 28.790 72.690 ;
      RECT 29.900 69.300 30.070 72.690 ;
      RECT 31.180 69.300 31.350 72.690 ;
      RECT 9.860 75.265 31.390 75.675 ;
      RECT 10.460 76.915 13.350 77.085 ;
      RECT 14.820 76.915 17.710 77.085 ;
      RECT 19.180 76.915 22.070 77.085 ;
      RECT 23.540 76.915 26.430 77.085 ;
      RECT 27.900 76.915 30.790 77.085 ;
      RECT 9.900 77.340 10.070 80.730 ;
      RECT 11.180 77.340 11.350 80.730 ;
      RECT 12.460 77.340 12.630 80.730 ;
      RECT 13.740 77.340 13.910 80.730 ;
      RECT 14.260 77.340 14.430 80.730 ;
      RECT 15.540 77.340 15.710 80.730 ;
      RECT 16.820 77.340 16.990 80.730 ;
      RECT 18.100 77.340 18.270 80.730 ;
      RECT 18.620 77.340 18.790 80.730 ;
      RECT 19.900 77.340 20.070 80.730 ;
      RECT 21.180 77.340 21.350 80.730 ;
      RECT 22.460 77.340 22.630 80.730 ;
      RECT 22.980 77.340 23.150 80.730 ;
      RECT 24.260 77.340 24.430 80.730 ;
      RECT 25.540 77.340 25.710 80.730 ;
      RECT 26.820 77.340 26.990 80.730 ;
      RECT 27.340 77.340 27.510 80.730 ;
      RECT 28.620 77.340 28.790 80.730 ;
      RECT 29.900 77.340 30.070 80.730 ;
      RECT 31.180 77.340 31.350 80.730 ;
      RECT 7.055 83.565 31.915 83.975 ;
    LAYER met1 ;
      RECT 9.645 0.130 29.735 0.540 ;
      RECT 9.645 0.540 10.055 30.830 ;
      RECT 29.325 0.540 29.735 30.830 ;
      RECT 13.505 0.940 13.765 2.010 ;
      RECT 27.905 0.940 28.165 2.010 ;
      RECT 12.165 1.360 12.425 30.430 ;
      RECT 15.305 1.360 15.565 2.010 ;
      RECT 17.105 1.360 17.365 2.010 ;
      RECT 18.905 1.360 19.165 2.010 ;
      RECT 20.705 1.360 20.965 2.010 ;
      RECT 22.505 1.360 22.765 2.010 ;
      RECT 24.305 1.360 24.565 2.010 ;
      RECT 26.105 1.360 26.365 2.010 ;
      RECT 13.445 2.010 13.825 2.240 ;
      RECT 15.245 2.010 15.625 2.240 ;
      RECT 17.045 2.010 17.425 2.240 ;
      RECT 18.845 2.010 19.225 2.240 ;
      RECT 20.645 2.010 21.025 2.240 ;
      RECT 22.445 2.010 22.825 2.240 ;
      RECT 24.245 2.010 24.625 2.240 ;
      RECT 26.045 2.010 26.425 2.240 ;
      RECT 27.845 2.010 28.225 2.240 ;
      RECT 12.865 2.655 13.125 8.210 ;
      RECT 14.145 2.655 14.405 8.210 ;
      RECT 14.665 2.655 14.925 8.630 ;
      RECT 15.945 2.655 16.205 9.050 ;
      RECT 16.465 2.655 16.725 8.630 ;
      RECT 17.745 2.655 18.005 9.050 ;
      RECT 18.265 2.655 18.525 8.630 ;
      RECT 19.545 2.655 19.805 9.050 ;
      RECT 20.065 2.655 20.325 8.630 ;
      RECT 21.345 2.655 21.605 9.050 ;
      RECT 21.865 2.655 22.125 8.630 ;
      RECT 23.145 2.655 23.405 9.470 ;
      RECT 23.665 2.655 23.925 8.630 ;
      RECT 24.945 2.655 25.205 9.890 ;
      RECT 25.465 2.655 25.725 8.630 ;
      RECT 26.745 2.655 27.005 9.050 ;
      RECT 27.265 2.655 27.525 8.210 ;
      RECT 28.545 2.655 28.805 8.210 ;
      RECT 11.745 8.310 12.005 28.750 ;
      RECT 11.325 8.730 11.585 29.170 ;
      RECT 10.905 9.150 11.165 29.590 ;
      RECT 10.485 9.570 10.745 30.010 ;
      RECT 12.870 10.450 29.325 10.860 ;
      RECT 13.505 11.000 13.765 12.070 ;
      RECT 27.905 11.000 28.165 12.070 ;
      RECT 15.305 11.420 15.565 12.070 ;
      RECT 17.105 11.420 17.365 12.070 ;
      RECT 18.905 11.420 19.165 12.070 ;
      RECT 20.705 11.420 20.965 12.070 ;
      RECT 22.505 11.420 22.765 12.070 ;
      RECT 24.305 11.420 24.565 12.070 ;
      RECT 26.105 11.420 26.365 12.070 ;
      RECT 13.445 12.070 13.825 12.300 ;
      RECT 15.245 12.070 15.625 12.300 ;
      RECT 17.045 12.070 17.425 12.300 ;
      RECT 18.845 12.070 19.225 12.300 ;
      RECT 20.645 12.070 21.025 12.300 ;
      RECT 22.445 12.070 22.825 12.300 ;
      RECT 24.245 12.070 24.625 12.300 ;
      RECT 26.045 12.070 26.425 12.300 ;
      RECT 27.845 12.070 28.225 12.300 ;
      RECT 12.865 12.715 13.125 18.270 ;
      RECT 14.145 12.715 14.405 18.270 ;
      RECT 14.665 12.715 14.925 18.690 ;
      RECT 15.945 12.715 16.205 19.110 ;
      RECT 16.465 12.715 16.725 18.690 ;
      RECT 17.745 12.715 18.005 19.110 ;
      RECT 18.265 12.715 18.525 18.690 ;
      RECT 19.545 12.715 19.805 19.110 ;
      RECT 20.065 12.715 20.325 18.690 ;
      RECT 21.345 12.715 21.605 20.370 ;
      RECT 21.865 12.715 22.125 18.690 ;
      RECT 23.145 12.715 23.405 19.110 ;
      RECT 23.665 12.715 23.925 18.690 ;
      RECT 24.945 12.715 25.205 19.110 ;
      RECT 25.465 12.715 25.725 18.690 ;
      RECT 26.745 12.715 27.005 19.110 ;
      RECT 27.265 12.715 27.525 18.270 ;
      RECT 28.545 12.715 28.805 18.270 ;
      RECT 12.870 20.510 29.325 20.920 ;
      RECT 13.505 21.060 13.765 22.130 ;
      RECT 27.905 21.060 28.165 22.130 ;
      RECT 15.305 21.480 15.565 22.130 ;
      RECT 17.105 21.480 17.365 22.130 ;
      RECT 18.905 21.480 19.165 22.130 ;
      RECT 20.705 21.480 20.965 22.130 ;
      RECT 22.505 21.480 22.765 22.130 ;
      RECT 24.305 21.480 24.565 22.130 ;
      RECT 26.105 21.480 26.365 22.130 ;
      RECT 13.445 22.130 13.825 22.360 ;
      RECT 15.245 22.130 15.625 22.360 ;
      RECT 17.045 22.130 17.425 22.360 ;
      RECT 18.845 22.130 19.225 22.360 ;
      RECT 20.645 22.130 21.025 22.360 ;
      RECT 22.445 22.130 22.825 22.360 ;
      RECT 24.245 22.130 24.625 22.360 ;
      RECT 26.045 22.130 26.425 22.360 ;
      RECT 27.845 22.130 28.225 22.360 ;
      RECT 12.865 22.775 13.125 28.330 ;
      RECT 14.145 22.775 14.405 28.330 ;
      RECT 14.665 22.775 14.925 28.750 ;
      RECT 15.945 22.775 16.205 29.170 ;
      RECT 16.465 22.775 16.725 28.750 ;
      RECT 17.745 22.775 18.005 30.010 ;
      RECT 18.265 22.775 18.525 28.750 ;
      RECT 19.545 22.775 19.805 29.590 ;
      RECT 20.065 22.775 20.325 28.750 ;
      RECT 21.345 22.775 21.605 29.170 ;
      RECT 21.865 22.775 22.125 28.750 ;
      RECT 23.145 22.775 23.405 29.170 ;
      RECT 23.665 22.775 23.925 28.750 ;
      RECT 24.945 22.775 25.205 29.170 ;
      RECT 25.465 22.775 25.725 28.750 ;
      RECT 26.745 22.775 27.005 29.170 ;
      RECT 27.265 22.775 27.525 28.330 ;
      RECT 28.545 22.775 28.805 28.330 ;
      RECT 9.645 30.830 29.735 31.240 ;
      RECT 2.800 39.695 13.640 40.105 ;
      RECT 14.270 39.695 25.110 40.105 ;
      RECT 25.740 39.695 36.580 40.105 ;
      RECT 2.800 40.105 3.210 42.850 ;
      RECT 13.230 40.105 13.640 46.415 ;
      RECT 14.270 40.105 14.680 44.850 ;
      RECT 24.700 40.105 25.110 50.415 ;
      RECT 25.740 40.105 26.150 42.850 ;
      RECT 36.170 40.105 36.580 46.415 ;
      RECT 5.635 40.595 5.925 40.915 ;
      RECT 10.515 40.595 10.805 40.915 ;
      RECT 17.105 40.595 17.395 40.915 ;
      RECT 21.985 40.595 22.275 40.915 ;
      RECT 28.575 40.595 28.865 40.915 ;
      RECT 33.455 40.595 33.745 40.915 ;
      RECT 3.730 41.055 3.990 42.215 ;
      RECT 5.010 41.055 5.270 42.215 ;
      RECT 6.290 41.055 6.550 42.215 ;
      RECT 6.810 41.055 7.070 42.215 ;
      RECT 8.090 41.055 8.350 42.215 ;
      RECT 9.370 41.055 9.630 42.215 ;
      RECT 9.890 41.055 10.150 42.215 ;
      RECT 11.170 41.055 11.430 42.215 ;
      RECT 12.450 41.055 12.710 42.215 ;
      RECT 15.200 41.055 15.460 44.215 ;
      RECT 16.480 41.055 16.740 44.215 ;
      RECT 17.760 41.055 18.020 44.215 ;
      RECT 18.280 41.055 18.540 44.215 ;
      RECT 19.560 41.055 19.820 44.215 ;
      RECT 20.840 41.055 21.100 44.215 ;
      RECT 21.360 41.055 21.620 44.215 ;
      RECT 22.640 41.055 22.900 44.215 ;
      RECT 23.920 41.055 24.180 44.215 ;
      RECT 26.670 41.055 26.930 42.215 ;
      RECT 27.950 41.055 28.210 42.215 ;
      RECT 29.230 41.055 29.490 42.215 ;
      RECT 29.750 41.055 30.010 42.215 ;
      RECT 31.030 41.055 31.290 42.215 ;
      RECT 32.310 41.055 32.570 42.215 ;
      RECT 32.830 41.055 33.090 42.215 ;
      RECT 34.110 41.055 34.370 42.215 ;
      RECT 35.390 41.055 35.650 42.215 ;
      RECT 7.435 42.355 9.005 42.675 ;
      RECT 30.375 42.355 31.945 42.675 ;
      RECT 2.800 42.850 13.230 43.260 ;
      RECT 25.740 42.850 36.170 43.260 ;
      RECT 2.800 43.260 3.210 46.005 ;
      RECT 25.740 43.260 26.150 46.005 ;
      RECT 7.435 43.435 9.005 43.755 ;
      RECT 30.375 43.435 31.945 43.755 ;
      RECT 3.730 43.895 3.990 45.055 ;
      RECT 5.010 43.895 5.270 45.055 ;
      RECT 6.290 43.895 6.550 45.055 ;
      RECT 6.810 43.895 7.070 45.055 ;
      RECT 8.090 43.895 8.350 45.055 ;
      RECT 9.370 43.895 9.630 45.055 ;
      RECT 9.890 43.895 10.150 45.055 ;
      RECT 11.170 43.895 11.430 45.055 ;
      RECT 12.450 43.895 12.710 45.055 ;
      RECT 26.670 43.895 26.930 45.055 ;
      RECT 27.950 43.895 28.210 45.055 ;
      RECT 29.230 43.895 29.490 45.055 ;
      RECT 29.750 43.895 30.010 45.055 ;
      RECT 31.030 43.895 31.290 45.055 ;
      RECT 32.310 43.895 32.570 45.055 ;
      RECT 32.830 43.895 33.090 45.055 ;
      RECT 34.110 43.895 34.370 45.055 ;
      RECT 35.390 43.895 35.650 45.055 ;
      RECT 18.905 44.355 20.475 44.675 ;
      RECT 14.270 44.850 24.700 45.260 ;
      RECT 5.635 45.195 5.925 45.515 ;
      RECT 10.515 45.195 10.805 45.515 ;
      RECT 28.575 45.195 28.865 45.515 ;
      RECT 33.455 45.195 33.745 45.515 ;
      RECT 14.270 45.260 14.680 50.005 ;
      RECT 18.905 45.435 20.475 45.755 ;
      RECT 15.200 45.895 15.460 49.055 ;
      RECT 16.480 45.895 16.740 49.055 ;
      RECT 17.760 45.895 18.020 49.055 ;
      RECT 18.280 45.895 18.540 49.055 ;
      RECT 19.560 45.895 19.820 49.055 ;
      RECT 20.840 45.895 21.100 49.055 ;
      RECT 21.360 45.895 21.620 49.055 ;
      RECT 22.640 45.895 22.900 49.055 ;
      RECT 23.920 45.895 24.180 49.055 ;
      RECT 2.800 46.005 13.230 46.415 ;
      RECT 25.740 46.005 36.170 46.415 ;
      RECT 17.105 49.195 17.395 49.515 ;
      RECT 21.985 49.195 22.275 49.515 ;
      RECT 14.270 50.005 24.700 50.415 ;
      RECT 32.625 58.835 32.885 103.875 ;
      RECT 35.325 58.835 35.585 103.875 ;
      RECT 38.025 58.835 38.285 103.875 ;
      RECT 7.055 58.925 32.325 59.335 ;
      RECT 37.125 59.255 37.385 101.775 ;
      RECT 7.055 59.335 7.465 83.565 ;
      RECT 31.915 59.335 32.325 83.975 ;
      RECT 36.225 59.675 36.485 102.195 ;
      RECT 11.775 59.735 12.035 60.805 ;
      RECT 29.215 59.735 29.475 60.805 ;
      RECT 9.155 60.155 9.415 83.165 ;
      RECT 16.135 60.155 16.395 60.805 ;
      RECT 20.495 60.155 20.755 60.805 ;
      RECT 24.855 60.155 25.115 60.805 ;
      RECT 34.425 60.515 34.685 103.035 ;
      RECT 10.480 60.805 13.330 61.035 ;
      RECT 14.840 60.805 17.690 61.035 ;
      RECT 19.200 60.805 22.050 61.035 ;
      RECT 23.560 60.805 26.410 61.035 ;
      RECT 27.920 60.805 30.770 61.035 ;
      RECT 33.525 60.935 33.785 103.455 ;
      RECT 9.855 61.370 10.115 65.405 ;
      RECT 11.135 61.370 11.395 65.405 ;
      RECT 12.415 61.370 12.675 65.405 ;
      RECT 13.695 61.370 13.955 65.405 ;
      RECT 14.215 61.370 14.475 65.825 ;
      RECT 15.495 61.370 15.755 66.245 ;
      RECT 16.775 61.370 17.035 65.825 ;
      RECT 18.055 61.370 18.315 66.245 ;
      RECT 18.575 61.370 18.835 65.825 ;
      RECT 19.855 61.370 20.115 66.245 ;
      RECT 21.135 61.370 21.395 65.825 ;
      RECT 22.415 61.370 22.675 66.245 ;
      RECT 22.935 61.370 23.195 65.825 ;
      RECT 24.215 61.370 24.475 66.665 ;
      RECT 25.495 61.370 25.755 65.825 ;
      RECT 26.775 61.370 27.035 66.665 ;
      RECT 27.295 61.370 27.555 65.405 ;
      RECT 28.575 61.370 28.835 65.405 ;
      RECT 29.855 61.370 30.115 65.405 ;
      RECT 31.135 61.370 31.395 65.405 ;
      RECT 8.735 65.505 8.995 81.905 ;
      RECT 8.315 65.925 8.575 82.325 ;
      RECT 7.895 66.345 8.155 82.745 ;
      RECT 9.860 67.225 31.915 67.635 ;
      RECT 11.775 67.775 12.035 68.845 ;
      RECT 29.215 67.775 29.475 68.845 ;
      RECT 16.135 68.195 16.395 68.845 ;
      RECT 20.495 68.195 20.755 68.845 ;
      RECT 24.855 68.195 25.115 68.845 ;
      RECT 10.480 68.845 13.330 69.075 ;
      RECT 14.840 68.845 17.690 69.075 ;
      RECT 19.200 68.845 22.050 69.075 ;
      RECT 23.560 68.845 26.410 69.075 ;
      RECT 27.920 68.845 30.770 69.075 ;
      RECT 9.855 69.410 10.115 73.445 ;
      RECT 11.135 69.410 11.395 73.445 ;
      RECT 12.415 69.410 12.675 73.445 ;
      RECT 13.695 69.410 13.955 73.445 ;
      RECT 14.215 69.410 14.475 73.865 ;
      RECT 15.495 69.410 15.755 74.705 ;
      RECT 16.775 69.410 17.035 73.865 ;
      RECT 18.055 69.410 18.315 74.705 ;
      RECT 18.575 69.410 18.835 73.865 ;
      RECT 19.855 69.410 20.115 75.125 ;
      RECT 21.135 69.410 21.395 73.865 ;
      RECT 22.415 69.410 22.675 75.125 ;
      RECT 22.935 69.410 23.195 73.865 ;
      RECT 24.215 69.410 24.475 74.705 ;
      RECT 25.495 69.410 25.755 73.865 ;
      RECT 26.775 69.410 27.035 74.705 ;
      RECT 27.295 69.410 27.555 73.445 ;
      RECT 28.575 69.410 28.835 73.445 ;
      RECT 29.855 69.410 30.115 73.445 ;
      RECT 31.135 69.410 31.395 73.445 ;
      RECT 9.860 75.265 31.915 75.675 ;
      RECT 11.775 75.815 12.035 76.885 ;
      RECT 29.215 75.815 29.475 76.885 ;
      RECT 16.135 76.235 16.395 76.885 ;
      RECT 20.495 76.235 20.755 76.885 ;
      RECT 24.855 76.235 25.115 76.885 ;
      RECT 10.480 76.885 13.330 77.115 ;
      RECT 14.840 76.885 17.690 77.115 ;
      RECT 19.200 76.885 22.050 77.115 ;
      RECT 23.560 76.885 26.410 77.115 ;
      RECT 27.920 76.885 30.770 77.115 ;
      RECT 9.855 77.450 10.115 81.485 ;
      RECT 11.135 77.450 11.395 81.485 ;
      RECT 12.415 77.450 12.675 81.485 ;
      RECT 13.695 77.450 13.955 81.485 ;
      RECT 14.215 77.450 14.475 81.905 ;
      RECT 15.495 77.450 15.755 82.745 ;
      RECT 16.775 77.450 17.035 81.905 ;
      RECT 18.055 77.450 18.315 82.745 ;
      RECT 18.575 77.450 18.835 81.905 ;
      RECT 19.855 77.450 20.115 82.325 ;
      RECT 21.135 77.450 21.395 81.905 ;
      RECT 22.415 77.450 22.675 82.325 ;
      RECT 22.935 77.450 23.195 81.905 ;
      RECT 24.215 77.450 24.475 82.325 ;
      RECT 25.495 77.450 25.755 81.905 ;
      RECT 26.775 77.450 27.035 82.325 ;
      RECT 27.295 77.450 27.555 81.485 ;
      RECT 28.575 77.450 28.835 81.485 ;
      RECT 29.855 77.450 30.115 81.485 ;
      RECT 31.135 77.450 31.395 81.485 ;
      RECT 7.055 83.565 31.915 83.975 ;
    LAYER met2 ;
      RECT 19.440 0.195 19.940 0.475 ;
      RECT 9.650 0.960 28.800 1.240 ;
      RECT 12.095 1.380 28.800 1.660 ;
      RECT 9.650 7.910 28.800 8.190 ;
      RECT 28.800 7.920 28.835 8.180 ;
      RECT 11.675 8.330 28.800 8.610 ;
      RECT 11.255 8.750 28.800 9.030 ;
      RECT 10.835 9.170 28.800 9.450 ;
      RECT 10.415 9.590 28.800 9.870 ;
      RECT 12.095 10.010 28.800 10.290 ;
      RECT 9.650 11.020 28.800 11.300 ;
      RECT 12.095 11.440 28.800 11.720 ;
      RECT 9.650 17.970 28.800 18.250 ;
      RECT 28.800 17.980 28.835 18.240 ;
      RECT 11.675 18.390 28.800 18.670 ;
      RECT 11.255 18.810 28.800 19.090 ;
      RECT 10.835 19.230 28.800 19.510 ;
      RECT 10.415 19.650 28.800 19.930 ;
      RECT 12.095 20.070 28.800 20.350 ;
      RECT 9.650 21.080 28.800 21.360 ;
      RECT 12.095 21.500 28.800 21.780 ;
      RECT 9.650 28.030 28.800 28.310 ;
      RECT 28.800 28.040 28.835 28.300 ;
      RECT 11.675 28.450 28.800 28.730 ;
      RECT 11.255 28.870 28.800 29.150 ;
      RECT 10.835 29.290 28.800 29.570 ;
      RECT 10.415 29.710 28.800 29.990 ;
      RECT 12.095 30.130 28.800 30.410 ;
      RECT 7.970 39.760 8.470 40.040 ;
      RECT 19.440 39.760 19.940 40.040 ;
      RECT 30.910 39.760 31.410 40.040 ;
      RECT 3.735 40.615 12.705 40.895 ;
      RECT 15.205 40.615 24.175 40.895 ;
      RECT 26.675 40.615 35.645 40.895 ;
      RECT 3.735 41.075 12.705 41.355 ;
      RECT 26.675 41.075 35.645 41.355 ;
      RECT 3.735 41.495 12.705 41.505 ;
      RECT 26.675 41.495 35.645 41.505 ;
      RECT 3.700 41.505 12.740 41.765 ;
      RECT 26.640 41.505 35.680 41.765 ;
      RECT 3.735 41.765 12.705 41.775 ;
      RECT 26.675 41.765 35.645 41.775 ;
      RECT 3.735 41.915 12.705 42.195 ;
      RECT 26.675 41.915 35.645 42.195 ;
      RECT 15.205 42.075 24.175 42.355 ;
      RECT 3.735 42.375 12.705 42.655 ;
      RECT 26.675 42.375 35.645 42.655 ;
      RECT 15.205 42.495 24.175 42.505 ;
      RECT 15.170 42.505 24.210 42.765 ;
      RECT 15.205 42.765 24.175 42.775 ;
      RECT 15.205 42.915 24.175 43.195 ;
      RECT 3.735 43.455 12.705 43.735 ;
      RECT 26.675 43.455 35.645 43.735 ;
      RECT 3.735 43.915 12.705 44.195 ;
      RECT 26.675 43.915 35.645 44.195 ;
      RECT 3.735 44.335 12.705 44.345 ;
      RECT 26.675 44.335 35.645 44.345 ;
      RECT 3.700 44.345 12.740 44.605 ;
      RECT 26.640 44.345 35.680 44.605 ;
      RECT 15.205 44.375 24.175 44.655 ;
      RECT 3.735 44.605 12.705 44.615 ;
      RECT 26.675 44.605 35.645 44.615 ;
      RECT 3.735 44.755 12.705 45.035 ;
      RECT 26.675 44.755 35.645 45.035 ;
      RECT 3.735 45.215 12.705 45.495 ;
      RECT 26.675 45.215 35.645 45.495 ;
      RECT 15.205 45.455 24.175 45.735 ;
      RECT 7.970 46.070 8.470 46.350 ;
      RECT 30.910 46.070 31.410 46.350 ;
      RECT 15.205 46.915 24.175 47.195 ;
      RECT 15.205 47.335 24.175 47.345 ;
      RECT 15.170 47.345 24.210 47.605 ;
      RECT 15.205 47.605 24.175 47.615 ;
      RECT 15.205 47.755 24.175 48.035 ;
      RECT 15.205 49.215 24.175 49.495 ;
      RECT 19.440 50.070 19.940 50.350 ;
      RECT 32.505 58.855 63.875 59.135 ;
      RECT 19.440 58.990 19.940 59.270 ;
      RECT 37.005 59.275 63.875 59.555 ;
      RECT 36.105 59.695 63.875 59.975 ;
      RECT 7.060 59.755 31.390 60.035 ;
      RECT 32.505 60.115 63.875 60.395 ;
      RECT 9.085 60.175 31.390 60.455 ;
      RECT 34.305 60.535 63.875 60.815 ;
      RECT 33.405 60.955 63.875 61.235 ;
      RECT 32.505 61.375 63.875 61.655 ;
      RECT 7.060 65.105 31.390 65.385 ;
      RECT 31.390 65.115 31.425 65.375 ;
      RECT 8.665 65.525 31.390 65.805 ;
      RECT 8.245 65.945 31.390 66.225 ;
      RECT 7.825 66.365 31.390 66.645 ;
      RECT 9.085 66.785 31.390 67.065 ;
      RECT 7.060 67.795 31.390 68.075 ;
      RECT 9.085 68.215 31.390 68.495 ;
      RECT 32.505 69.405 63.875 69.685 ;
      RECT 37.005 69.825 63.875 70.105 ;
      RECT 36.105 70.245 63.875 70.525 ;
      RECT 32.505 70.665 63.875 70.945 ;
      RECT 34.305 71.085 63.875 71.365 ;
      RECT 33.405 71.505 63.875 71.785 ;
      RECT 32.505 71.925 63.875 72.205 ;
      RECT 7.060 73.145 31.390 73.425 ;
      RECT 31.390 73.155 31.425 73.415 ;
      RECT 8.665 73.565 31.390 73.845 ;
      RECT 8.245 73.985 31.390 74.265 ;
      RECT 7.825 74.405 31.390 74.685 ;
      RECT 9.085 74.825 31.390 75.105 ;
      RECT 7.060 75.835 31.390 76.115 ;
      RECT 9.085 76.255 31.390 76.535 ;
      RECT 32.505 79.955 63.875 80.235 ;
      RECT 37.005 80.375 63.875 80.655 ;
      RECT 36.105 80.795 63.875 81.075 ;
      RECT 7.060 81.185 31.390 81.465 ;
      RECT 31.390 81.195 31.425 81.455 ;
      RECT 32.505 81.215 63.875 81.495 ;
      RECT 8.665 81.605 31.390 81.885 ;
      RECT 34.305 81.635 63.875 81.915 ;
      RECT 8.245 82.025 31.390 82.305 ;
      RECT 33.405 82.055 63.875 82.335 ;
      RECT 7.825 82.445 31.390 82.725 ;
      RECT 32.505 82.475 63.875 82.755 ;
      RECT 9.085 82.865 31.390 83.145 ;
      RECT 32.505 90.505 63.875 90.785 ;
      RECT 37.005 90.925 63.875 91.205 ;
      RECT 36.105 91.345 63.875 91.625 ;
      RECT 32.505 91.765 63.875 92.045 ;
      RECT 34.305 92.185 63.875 92.465 ;
      RECT 33.405 92.605 63.875 92.885 ;
      RECT 32.505 93.025 63.875 93.305 ;
      RECT 32.505 101.055 63.875 101.335 ;
      RECT 37.005 101.475 63.875 101.755 ;
      RECT 36.105 101.895 63.875 102.175 ;
      RECT 32.505 102.315 63.875 102.595 ;
      RECT 34.305 102.735 63.875 103.015 ;
      RECT 33.405 103.155 63.875 103.435 ;
      RECT 32.505 103.575 63.875 103.855 ;
    LAYER met3 ;
      RECT 19.440 0.000 19.940 0.500 ;
      RECT 12.895 1.270 13.395 1.770 ;
      RECT 16.495 8.220 16.995 8.720 ;
      RECT 13.795 8.640 14.295 9.140 ;
      RECT 14.695 9.060 15.195 9.560 ;
      RECT 15.595 9.480 16.095 9.980 ;
      RECT 12.900 31.665 13.390 32.155 ;
      RECT 1.190 31.720 12.900 32.100 ;
      RECT 1.735 32.455 2.225 32.510 ;
      RECT 16.500 32.455 16.990 32.510 ;
      RECT 19.445 32.455 19.935 32.945 ;
      RECT 1.190 32.510 19.445 32.890 ;
      RECT 1.735 32.890 2.225 32.945 ;
      RECT 16.500 32.890 16.990 32.945 ;
      RECT 7.975 33.245 8.465 33.300 ;
      RECT 14.700 33.245 15.190 33.735 ;
      RECT 7.975 33.300 14.700 33.680 ;
      RECT 7.975 33.680 8.465 33.735 ;
      RECT 15.600 34.035 16.090 34.525 ;
      RECT 13.800 34.825 14.290 35.315 ;
      RECT 17.645 35.615 18.135 36.105 ;
      RECT 1.190 35.670 17.645 36.050 ;
      RECT 21.245 36.405 21.735 36.895 ;
      RECT 1.190 36.460 21.245 36.840 ;
      RECT 7.975 37.195 8.465 37.685 ;
      RECT 15.600 37.985 16.090 38.040 ;
      RECT 30.915 37.985 31.405 38.475 ;
      RECT 15.600 38.040 30.915 38.420 ;
      RECT 15.600 38.420 16.090 38.475 ;
      RECT 13.800 38.775 14.290 38.830 ;
      RECT 19.445 38.775 19.935 39.265 ;
      RECT 13.800 38.830 19.445 39.210 ;
      RECT 13.800 39.210 14.290 39.265 ;
      RECT 7.970 39.565 8.470 40.065 ;
      RECT 19.440 39.565 19.940 40.065 ;
      RECT 30.910 39.565 31.410 40.065 ;
      RECT 6.170 40.505 6.670 41.005 ;
      RECT 17.640 40.505 18.140 41.005 ;
      RECT 29.110 40.505 29.610 41.005 ;
      RECT 3.735 40.570 4.105 43.780 ;
      RECT 15.205 40.570 15.575 45.780 ;
      RECT 26.675 40.570 27.045 43.780 ;
      RECT 7.070 40.965 7.570 41.465 ;
      RECT 30.010 40.965 30.510 41.465 ;
      RECT 4.405 41.030 4.775 44.240 ;
      RECT 27.345 41.030 27.715 44.240 ;
      RECT 7.970 41.385 8.470 41.885 ;
      RECT 30.910 41.385 31.410 41.885 ;
      RECT 5.075 41.450 5.445 44.660 ;
      RECT 10.995 41.450 11.365 44.660 ;
      RECT 28.015 41.450 28.385 44.660 ;
      RECT 33.935 41.450 34.305 44.660 ;
      RECT 11.665 41.870 12.035 45.080 ;
      RECT 34.605 41.870 34.975 45.080 ;
      RECT 18.540 41.965 19.040 42.465 ;
      RECT 15.875 42.030 16.245 47.240 ;
      RECT 12.335 42.330 12.705 45.540 ;
      RECT 35.275 42.330 35.645 45.540 ;
      RECT 19.440 42.385 19.940 42.885 ;
      RECT 16.545 42.450 16.915 47.660 ;
      RECT 22.465 42.450 22.835 47.660 ;
      RECT 23.135 42.870 23.505 48.080 ;
      RECT 7.970 44.225 8.470 44.725 ;
      RECT 30.910 44.225 31.410 44.725 ;
      RECT 23.805 44.330 24.175 49.540 ;
      RECT 8.870 44.645 9.370 45.145 ;
      RECT 31.810 44.645 32.310 45.145 ;
      RECT 9.770 45.105 10.270 45.605 ;
      RECT 32.710 45.105 33.210 45.605 ;
      RECT 7.970 46.045 8.470 46.545 ;
      RECT 30.910 46.045 31.410 46.545 ;
      RECT 19.440 47.225 19.940 47.725 ;
      RECT 20.340 47.645 20.840 48.145 ;
      RECT 21.240 49.105 21.740 49.605 ;
      RECT 19.440 50.045 19.940 50.545 ;
      RECT 6.175 50.845 6.665 50.900 ;
      RECT 20.345 50.845 20.835 51.335 ;
      RECT 6.175 50.900 20.345 51.280 ;
      RECT 20.835 50.900 65.865 51.280 ;
      RECT 6.175 51.280 6.665 51.335 ;
      RECT 10.790 51.635 11.280 51.690 ;
      RECT 18.545 51.635 19.035 51.690 ;
      RECT 29.115 51.635 29.605 52.125 ;
      RECT 10.790 51.690 29.115 52.070 ;
      RECT 29.605 51.690 65.865 52.070 ;
      RECT 10.790 52.070 11.280 52.125 ;
      RECT 18.545 52.070 19.035 52.125 ;
      RECT 9.775 52.425 10.265 52.480 ;
      RECT 32.715 52.425 33.205 52.915 ;
      RECT 1.190 52.480 32.715 52.860 ;
      RECT 9.775 52.860 10.265 52.915 ;
      RECT 7.075 53.215 7.565 53.270 ;
      RECT 30.015 53.215 30.505 53.705 ;
      RECT 1.190 53.270 30.015 53.650 ;
      RECT 7.075 53.650 7.565 53.705 ;
      RECT 1.735 54.005 2.225 54.060 ;
      RECT 7.975 54.005 8.465 54.060 ;
      RECT 19.445 54.005 19.935 54.060 ;
      RECT 30.915 54.005 31.405 54.495 ;
      RECT 1.735 54.060 30.915 54.440 ;
      RECT 1.735 54.440 2.225 54.495 ;
      RECT 7.975 54.440 8.465 54.495 ;
      RECT 19.445 54.440 19.935 54.495 ;
      RECT 8.875 54.795 9.365 54.850 ;
      RECT 31.815 54.795 32.305 55.285 ;
      RECT 8.875 54.850 31.815 55.230 ;
      RECT 8.875 55.230 9.365 55.285 ;
      RECT 6.175 55.585 6.665 55.640 ;
      RECT 11.690 55.585 12.180 55.640 ;
      RECT 37.010 55.585 37.500 56.075 ;
      RECT 6.175 55.640 37.010 56.020 ;
      RECT 6.175 56.020 6.665 56.075 ;
      RECT 11.690 56.020 12.180 56.075 ;
      RECT 10.790 56.375 11.280 56.430 ;
      RECT 34.310 56.375 34.800 56.865 ;
      RECT 10.790 56.430 34.310 56.810 ;
      RECT 10.790 56.810 11.280 56.865 ;
      RECT 7.075 57.165 7.565 57.220 ;
      RECT 12.590 57.165 13.080 57.220 ;
      RECT 19.445 57.165 19.935 57.220 ;
      RECT 32.510 57.165 33.000 57.655 ;
      RECT 7.075 57.220 32.510 57.600 ;
      RECT 7.075 57.600 7.565 57.655 ;
      RECT 12.590 57.600 13.080 57.655 ;
      RECT 19.445 57.600 19.935 57.655 ;
      RECT 8.875 57.955 9.365 58.010 ;
      RECT 9.890 57.955 10.380 58.010 ;
      RECT 33.410 57.955 33.900 58.010 ;
      RECT 36.110 57.955 36.600 58.445 ;
      RECT 8.875 58.010 36.110 58.390 ;
      RECT 8.875 58.390 9.365 58.445 ;
      RECT 9.890 58.390 10.380 58.445 ;
      RECT 33.410 58.390 33.900 58.445 ;
      RECT 32.505 58.745 33.005 59.245 ;
      RECT 19.440 58.795 19.940 59.295 ;
      RECT 37.005 59.165 37.505 59.665 ;
      RECT 36.105 59.585 36.605 60.085 ;
      RECT 9.885 60.065 10.385 60.565 ;
      RECT 34.305 60.425 34.805 60.925 ;
      RECT 33.405 60.845 33.905 61.345 ;
      RECT 41.570 61.265 42.070 62.965 ;
      RECT 47.900 61.265 48.400 62.965 ;
      RECT 54.230 61.265 54.730 62.965 ;
      RECT 60.560 61.265 61.060 62.965 ;
      RECT 39.755 62.965 44.885 68.095 ;
      RECT 46.085 62.965 51.215 68.095 ;
      RECT 52.415 62.965 57.545 68.095 ;
      RECT 58.745 62.965 63.875 68.095 ;
      RECT 12.585 65.415 13.085 65.915 ;
      RECT 10.785 65.835 11.285 66.335 ;
      RECT 11.685 66.255 12.185 66.755 ;
      RECT 42.570 69.295 43.070 69.795 ;
      RECT 48.900 69.295 49.400 69.795 ;
      RECT 55.230 69.295 55.730 69.795 ;
      RECT 61.560 69.295 62.060 69.795 ;
      RECT 47.900 70.135 48.400 73.515 ;
      RECT 54.230 71.395 54.730 73.515 ;
      RECT 41.570 71.815 42.070 73.515 ;
      RECT 60.560 71.815 61.060 73.515 ;
      RECT 39.755 73.515 44.885 78.645 ;
      RECT 46.085 73.515 51.215 78.645 ;
      RECT 52.415 73.515 57.545 78.645 ;
      RECT 58.745 73.515 63.875 78.645 ;
      RECT 42.570 79.845 43.070 80.345 ;
      RECT 61.560 79.845 62.060 80.345 ;
      RECT 48.900 80.265 49.400 80.765 ;
      RECT 54.230 80.265 54.730 84.065 ;
      RECT 47.900 81.525 48.400 84.065 ;
      RECT 55.230 81.525 55.730 82.025 ;
      RECT 41.570 82.365 42.070 84.065 ;
      RECT 60.560 82.365 61.060 84.065 ;
      RECT 39.755 84.065 44.885 89.195 ;
      RECT 46.085 84.065 51.215 89.195 ;
      RECT 52.415 84.065 57.545 89.195 ;
      RECT 58.745 84.065 63.875 89.195 ;
      RECT 42.570 90.395 43.070 90.895 ;
      RECT 61.560 90.395 62.060 90.895 ;
      RECT 55.230 91.235 55.730 91.735 ;
      RECT 48.900 92.495 49.400 92.995 ;
      RECT 41.570 92.915 42.070 94.615 ;
      RECT 47.900 92.915 48.400 94.615 ;
      RECT 54.230 92.915 54.730 94.615 ;
      RECT 60.560 92.915 61.060 94.615 ;
      RECT 39.755 94.615 44.885 99.745 ;
      RECT 46.085 94.615 51.215 99.745 ;
      RECT 52.415 94.615 57.545 99.745 ;
      RECT 58.745 94.615 63.875 99.745 ;
      RECT 42.570 100.945 43.070 101.445 ;
      RECT 48.900 100.945 49.400 101.445 ;
      RECT 55.230 100.945 55.730 101.445 ;
      RECT 61.560 100.945 62.060 101.445 ;
    LAYER met4 ;
      RECT 19.445 0.005 19.935 0.495 ;
      RECT 19.525 0.495 19.855 32.455 ;
      RECT 12.900 1.275 13.390 1.765 ;
      RECT 12.980 1.765 13.310 31.665 ;
      RECT 16.500 8.225 16.990 8.715 ;
      RECT 13.800 8.645 14.290 9.135 ;
      RECT 16.580 8.715 16.910 32.455 ;
      RECT 14.700 9.065 15.190 9.555 ;
      RECT 13.880 9.135 14.210 34.825 ;
      RECT 15.600 9.485 16.090 9.975 ;
      RECT 14.780 9.555 15.110 33.245 ;
      RECT 15.680 9.975 16.010 34.035 ;
      RECT 12.900 31.665 13.390 32.155 ;
      RECT 1.735 32.455 2.225 32.945 ;
      RECT 16.500 32.455 16.990 32.945 ;
      RECT 19.445 32.455 19.935 32.945 ;
      RECT 1.815 32.945 2.145 54.005 ;
      RECT 7.975 33.245 8.465 33.735 ;
      RECT 14.700 33.245 15.190 33.735 ;
      RECT 8.055 33.735 8.385 37.195 ;
      RECT 15.600 34.035 16.090 34.525 ;
      RECT 15.680 34.525 16.010 37.985 ;
      RECT 13.800 34.825 14.290 35.315 ;
      RECT 13.880 35.315 14.210 38.775 ;
      RECT 17.645 35.615 18.135 36.105 ;
      RECT 17.725 36.105 18.055 40.510 ;
      RECT 21.245 36.405 21.735 36.895 ;
      RECT 21.325 36.895 21.655 49.110 ;
      RECT 7.975 37.195 8.465 37.685 ;
      RECT 8.055 37.685 8.385 41.390 ;
      RECT 15.600 37.985 16.090 38.475 ;
      RECT 30.915 37.985 31.405 38.475 ;
      RECT 30.995 38.475 31.325 41.390 ;
      RECT 13.800 38.775 14.290 39.265 ;
      RECT 19.445 38.775 19.935 39.265 ;
      RECT 19.525 39.265 19.855 42.390 ;
      RECT 6.175 40.510 6.665 41.000 ;
      RECT 17.645 40.510 18.135 41.000 ;
      RECT 29.115 40.510 29.605 41.000 ;
      RECT 7.075 40.970 7.565 41.460 ;
      RECT 30.015 40.970 30.505 41.460 ;
      RECT 6.255 41.000 6.585 50.845 ;
      RECT 29.195 41.000 29.525 51.635 ;
      RECT 7.975 41.390 8.465 41.880 ;
      RECT 30.915 41.390 31.405 41.880 ;
      RECT 7.155 41.460 7.485 53.215 ;
      RECT 30.095 41.460 30.425 53.215 ;
      RECT 18.545 41.970 19.035 42.460 ;
      RECT 19.445 42.390 19.935 42.880 ;
      RECT 18.625 42.460 18.955 51.635 ;
      RECT 8.875 44.650 9.365 45.140 ;
      RECT 31.815 44.650 32.305 45.140 ;
      RECT 9.775 45.110 10.265 45.600 ;
      RECT 32.715 45.110 33.205 45.600 ;
      RECT 8.955 45.140 9.285 54.795 ;
      RECT 31.895 45.140 32.225 54.795 ;
      RECT 9.855 45.600 10.185 52.425 ;
      RECT 32.795 45.600 33.125 52.425 ;
      RECT 7.975 46.050 8.465 46.540 ;
      RECT 30.915 46.050 31.405 46.540 ;
      RECT 8.055 46.540 8.385 54.005 ;
      RECT 30.995 46.540 31.325 54.005 ;
      RECT 20.345 47.650 20.835 48.140 ;
      RECT 20.425 48.140 20.755 50.845 ;
      RECT 21.245 49.110 21.735 49.600 ;
      RECT 19.445 50.050 19.935 50.540 ;
      RECT 19.525 50.540 19.855 54.005 ;
      RECT 6.175 50.845 6.665 51.335 ;
      RECT 20.345 50.845 20.835 51.335 ;
      RECT 6.255 51.335 6.585 55.585 ;
      RECT 10.790 51.635 11.280 52.125 ;
      RECT 18.545 51.635 19.035 52.125 ;
      RECT 29.115 51.635 29.605 52.125 ;
      RECT 10.870 52.125 11.200 56.375 ;
      RECT 9.775 52.425 10.265 52.915 ;
      RECT 32.715 52.425 33.205 52.915 ;
      RECT 7.075 53.215 7.565 53.705 ;
      RECT 30.015 53.215 30.505 53.705 ;
      RECT 7.155 53.705 7.485 57.165 ;
      RECT 1.735 54.005 2.225 54.495 ;
      RECT 7.975 54.005 8.465 54.495 ;
      RECT 19.445 54.005 19.935 54.495 ;
      RECT 30.915 54.005 31.405 54.495 ;
      RECT 8.875 54.795 9.365 55.285 ;
      RECT 31.815 54.795 32.305 55.285 ;
      RECT 8.955 55.285 9.285 57.955 ;
      RECT 6.175 55.585 6.665 56.075 ;
      RECT 11.690 55.585 12.180 56.075 ;
      RECT 37.010 55.585 37.500 56.075 ;
      RECT 11.770 56.075 12.100 66.260 ;
      RECT 37.090 56.075 37.420 59.170 ;
      RECT 10.790 56.375 11.280 56.865 ;
      RECT 34.310 56.375 34.800 56.865 ;
      RECT 10.870 56.865 11.200 65.840 ;
      RECT 34.390 56.865 34.720 60.430 ;
      RECT 7.075 57.165 7.565 57.655 ;
      RECT 12.590 57.165 13.080 57.655 ;
      RECT 19.445 57.165 19.935 57.655 ;
      RECT 32.510 57.165 33.000 57.655 ;
      RECT 12.670 57.655 13.000 65.420 ;
      RECT 19.525 57.655 19.855 58.800 ;
      RECT 32.590 57.655 32.920 58.750 ;
      RECT 8.875 57.955 9.365 58.445 ;
      RECT 9.890 57.955 10.380 58.445 ;
      RECT 33.410 57.955 33.900 58.445 ;
      RECT 36.110 57.955 36.600 58.445 ;
      RECT 9.970 58.445 10.300 60.070 ;
      RECT 33.490 58.445 33.820 60.850 ;
      RECT 36.190 58.445 36.520 59.590 ;
      RECT 32.510 58.750 33.000 59.240 ;
      RECT 19.445 58.800 19.935 59.290 ;
      RECT 37.010 59.170 37.500 59.660 ;
      RECT 36.110 59.590 36.600 60.080 ;
      RECT 9.890 60.070 10.380 60.560 ;
      RECT 34.310 60.430 34.800 60.920 ;
      RECT 33.410 60.850 33.900 61.340 ;
      RECT 39.895 63.105 44.745 67.955 ;
      RECT 46.225 63.105 51.075 67.955 ;
      RECT 52.555 63.105 57.405 67.955 ;
      RECT 58.885 63.105 63.735 67.955 ;
      RECT 12.590 65.420 13.080 65.910 ;
      RECT 10.790 65.840 11.280 66.330 ;
      RECT 11.690 66.260 12.180 66.750 ;
      RECT 42.570 67.955 43.070 69.795 ;
      RECT 48.900 67.955 49.400 69.795 ;
      RECT 55.230 67.955 55.730 69.795 ;
      RECT 61.560 67.955 62.060 69.795 ;
      RECT 39.895 73.655 44.745 78.505 ;
      RECT 46.225 73.655 51.075 78.505 ;
      RECT 52.555 73.655 57.405 78.505 ;
      RECT 58.885 73.655 63.735 78.505 ;
      RECT 42.570 78.505 43.070 80.345 ;
      RECT 48.900 78.505 49.400 80.765 ;
      RECT 55.230 78.505 55.730 82.025 ;
      RECT 61.560 78.505 62.060 80.345 ;
      RECT 39.895 84.205 44.745 89.055 ;
      RECT 46.225 84.205 51.075 89.055 ;
      RECT 52.555 84.205 57.405 89.055 ;
      RECT 58.885 84.205 63.735 89.055 ;
      RECT 42.570 89.055 43.070 90.895 ;
      RECT 48.900 89.055 49.400 92.995 ;
      RECT 55.230 89.055 55.730 91.735 ;
      RECT 61.560 89.055 62.060 90.895 ;
      RECT 39.895 94.755 44.745 99.605 ;
      RECT 46.225 94.755 51.075 99.605 ;
      RECT 52.555 94.755 57.405 99.605 ;
      RECT 58.885 94.755 63.735 99.605 ;
      RECT 42.570 99.605 43.070 101.445 ;
      RECT 48.900 99.605 49.400 101.445 ;
      RECT 55.230 99.605 55.730 101.445 ;
      RECT 61.560 99.605 62.060 101.445 ;
  END
END ota1

END LIBRARY
