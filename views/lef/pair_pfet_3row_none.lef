# pair_pfet_3row_none, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_pfet_3row_none
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_pfet_3row_none 0 0 ;
  SIZE 33.520 BY 10.120 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 14.560 1.090 15.760 2.290 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 17.760 7.830 18.960 9.030 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 13.310 1.035 13.810 1.315 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 19.710 8.805 20.210 9.085 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 16.160 1.510 17.360 2.710 ;
      LAYER met4 ;
        RECT 16.160 7.410 17.360 8.610 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 16.560 0.235 16.960 0.535 ;
      LAYER met1 ;
        RECT 16.560 9.585 16.960 9.885 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 33.340 0.590 ;
      RECT 1.155 1.010 1.535 1.340 ;
      RECT 6.735 1.010 7.145 1.340 ;
      RECT 26.135 1.010 26.545 1.340 ;
      RECT 31.985 1.010 32.365 1.340 ;
      RECT 9.075 1.090 16.680 1.260 ;
      RECT 1.155 1.340 1.325 2.880 ;
      RECT 6.975 1.340 7.145 2.880 ;
      RECT 26.375 1.340 26.545 2.880 ;
      RECT 32.195 1.340 32.365 2.880 ;
      RECT 1.640 1.605 1.810 2.615 ;
      RECT 2.125 1.605 2.295 2.615 ;
      RECT 2.610 1.605 2.780 2.615 ;
      RECT 3.095 1.605 3.265 2.615 ;
      RECT 3.580 1.605 3.750 2.615 ;
      RECT 4.065 1.605 4.235 2.615 ;
      RECT 4.550 1.605 4.720 2.615 ;
      RECT 5.035 1.605 5.205 2.615 ;
      RECT 5.520 1.605 5.690 2.615 ;
      RECT 6.005 1.605 6.175 2.615 ;
      RECT 6.490 1.605 6.660 2.615 ;
      RECT 7.460 1.605 7.630 2.615 ;
      RECT 7.945 1.605 8.115 2.615 ;
      RECT 8.430 1.605 8.600 2.615 ;
      RECT 8.915 1.605 9.085 2.615 ;
      RECT 9.400 1.605 9.570 2.615 ;
      RECT 9.885 1.605 10.055 2.615 ;
      RECT 10.370 1.605 10.540 2.615 ;
      RECT 10.855 1.605 11.025 2.615 ;
      RECT 11.340 1.605 11.510 2.615 ;
      RECT 11.825 1.605 11.995 2.615 ;
      RECT 12.310 1.605 12.480 2.615 ;
      RECT 12.795 1.605 12.965 2.615 ;
      RECT 13.280 1.605 13.450 2.615 ;
      RECT 13.765 1.605 13.935 2.615 ;
      RECT 14.250 1.605 14.420 2.615 ;
      RECT 14.735 1.605 14.905 2.615 ;
      RECT 15.220 1.605 15.390 2.615 ;
      RECT 15.705 1.605 15.875 2.615 ;
      RECT 16.190 1.605 16.360 2.615 ;
      RECT 16.675 1.605 16.845 2.615 ;
      RECT 17.160 1.605 17.330 2.615 ;
      RECT 17.645 1.605 17.815 2.615 ;
      RECT 18.130 1.605 18.300 2.615 ;
      RECT 18.615 1.605 18.785 2.615 ;
      RECT 19.100 1.605 19.270 2.615 ;
      RECT 19.585 1.605 19.755 2.615 ;
      RECT 20.070 1.605 20.240 2.615 ;
      RECT 20.555 1.605 20.725 2.615 ;
      RECT 21.040 1.605 21.210 2.615 ;
      RECT 21.525 1.605 21.695 2.615 ;
      RECT 22.010 1.605 22.180 2.615 ;
      RECT 22.495 1.605 22.665 2.615 ;
      RECT 22.980 1.605 23.150 2.615 ;
      RECT 23.465 1.605 23.635 2.615 ;
      RECT 23.950 1.605 24.120 2.615 ;
      RECT 24.435 1.605 24.605 2.615 ;
      RECT 24.920 1.605 25.090 2.615 ;
      RECT 25.405 1.605 25.575 2.615 ;
      RECT 25.890 1.605 26.060 2.615 ;
      RECT 26.860 1.605 27.030 2.615 ;
      RECT 27.345 1.605 27.515 2.615 ;
      RECT 27.830 1.605 28.000 2.615 ;
      RECT 28.315 1.605 28.485 2.615 ;
      RECT 28.800 1.605 28.970 2.615 ;
      RECT 29.285 1.605 29.455 2.615 ;
      RECT 29.770 1.605 29.940 2.615 ;
      RECT 30.255 1.605 30.425 2.615 ;
      RECT 30.740 1.605 30.910 2.615 ;
      RECT 31.225 1.605 31.395 2.615 ;
      RECT 31.710 1.605 31.880 2.615 ;
      RECT 1.155 2.880 1.535 3.210 ;
      RECT 6.975 2.880 7.385 3.210 ;
      RECT 26.375 2.880 26.785 3.210 ;
      RECT 31.985 2.880 32.365 3.210 ;
      RECT 16.840 2.960 24.440 3.130 ;
      RECT 1.115 3.380 32.405 3.790 ;
      RECT 1.155 3.960 1.535 4.290 ;
      RECT 14.490 3.960 14.905 4.290 ;
      RECT 18.370 3.960 18.785 4.290 ;
      RECT 31.985 3.960 32.365 4.290 ;
      RECT 20.720 4.040 28.320 4.210 ;
      RECT 1.155 4.290 1.325 5.830 ;
      RECT 14.735 4.290 14.905 5.830 ;
      RECT 18.615 4.290 18.785 5.830 ;
      RECT 32.195 4.290 32.365 5.830 ;
      RECT 1.640 4.555 1.810 5.565 ;
      RECT 2.125 4.555 2.295 5.565 ;
      RECT 2.610 4.555 2.780 5.565 ;
      RECT 3.095 4.555 3.265 5.565 ;
      RECT 3.580 4.555 3.750 5.565 ;
      RECT 4.065 4.555 4.235 5.565 ;
      RECT 4.550 4.555 4.720 5.565 ;
      RECT 5.035 4.555 5.205 5.565 ;
      RECT 5.520 4.555 5.690 5.565 ;
      RECT 6.005 4.555 6.175 5.565 ;
      RECT 6.490 4.555 6.660 5.565 ;
      RECT 6.975 4.555 7.145 5.565 ;
      RECT 7.460 4.555 7.630 5.565 ;
      RECT 7.945 4.555 8.115 5.565 ;
      RECT 8.430 4.555 8.600 5.565 ;
      RECT 8.915 4.555 9.085 5.565 ;
      RECT 9.400 4.555 9.570 5.565 ;
      RECT 9.885 4.555 10.055 5.565 ;
      RECT 10.370 4.555 10.540 5.565 ;
      RECT 10.855 4.555 11.025 5.565 ;
      RECT 11.340 4.555 11.510 5.565 ;
      RECT 11.825 4.555 11.995 5.565 ;
      RECT 12.310 4.555 12.480 5.565 ;
      RECT 12.795 4.555 12.965 5.565 ;
      RECT 13.280 4.555 13.450 5.565 ;
      RECT 13.765 4.555 13.935 5.565 ;
      RECT 14.250 4.555 14.420 5.565 ;
      RECT 15.220 4.555 15.390 5.565 ;
      RECT 15.705 4.555 15.875 5.565 ;
      RECT 16.190 4.555 16.360 5.565 ;
      RECT 16.675 4.555 16.845 5.565 ;
      RECT 17.160 4.555 17.330 5.565 ;
      RECT 17.645 4.555 17.815 5.565 ;
      RECT 18.130 4.555 18.300 5.565 ;
      RECT 19.100 4.555 19.270 5.565 ;
      RECT 19.585 4.555 19.755 5.565 ;
      RECT 20.070 4.555 20.240 5.565 ;
      RECT 20.555 4.555 20.725 5.565 ;
      RECT 21.040 4.555 21.210 5.565 ;
      RECT 21.525 4.555 21.695 5.565 ;
      RECT 22.010 4.555 22.180 5.565 ;
      RECT 22.495 4.555 22.665 5.565 ;
      RECT 22.980 4.555 23.150 5.565 ;
      RECT 23.465 4.555 23.635 5.565 ;
      RECT 23.950 4.555 24.120 5.565 ;
      RECT 24.435 4.555 24.605 5.565 ;
      RECT 24.920 4.555 25.090 5.565 ;
      RECT 25.405 4.555 25.575 5.565 ;
      RECT 25.890 4.555 26.060 5.565 ;
      RECT 26.375 4.555 26.545 5.565 ;
      RECT 26.860 4.555 27.030 5.565 ;
      RECT 27.345 4.555 27.515 5.565 ;
      RECT 27.830 4.555 28.000 5.565 ;
      RECT 28.315 4.555 28.485 5.565 ;
      RECT 28.800 4.555 28.970 5.565 ;
      RECT 29.285 4.555 29.455 5.565 ;
      RECT 29.770 4.555 29.940 5.565 ;
      RECT 30.255 4.555 30.425 5.565 ;
      RECT 30.740 4.555 30.910 5.565 ;
      RECT 31.225 4.555 31.395 5.565 ;
      RECT 31.710 4.555 31.880 5.565 ;
      RECT 1.155 5.830 1.535 6.160 ;
      RECT 14.735 5.830 15.145 6.160 ;
      RECT 18.615 5.830 19.025 6.160 ;
      RECT 31.985 5.830 32.365 6.160 ;
      RECT 5.200 5.910 12.800 6.080 ;
      RECT 1.115 6.330 32.405 6.740 ;
      RECT 1.155 6.910 1.535 7.240 ;
      RECT 6.735 6.910 7.145 7.240 ;
      RECT 26.135 6.910 26.545 7.240 ;
      RECT 31.985 6.910 32.365 7.240 ;
      RECT 9.075 6.990 16.680 7.160 ;
      RECT 1.155 7.240 1.325 8.780 ;
      RECT 6.975 7.240 7.145 8.780 ;
      RECT 26.375 7.240 26.545 8.780 ;
      RECT 32.195 7.240 32.365 8.780 ;
      RECT 1.640 7.505 1.810 8.515 ;
      RECT 2.125 7.505 2.295 8.515 ;
      RECT 2.610 7.505 2.780 8.515 ;
      RECT 3.095 7.505 3.265 8.515 ;
      RECT 3.580 7.505 3.750 8.515 ;
      RECT 4.065 7.505 4.235 8.515 ;
      RECT 4.550 7.505 4.720 8.515 ;
      RECT 5.035 7.505 5.205 8.515 ;
      RECT 5.520 7.505 5.690 8.515 ;
      RECT 6.005 7.505 6.175 8.515 ;
      RECT 6.490 7.505 6.660 8.515 ;
      RECT 7.460 7.505 7.630 8.515 ;
      RECT 7.945 7.505 8.115 8.515 ;
      RECT 8.430 7.505 8.600 8.515 ;
      RECT 8.915 7.505 9.085 8.515 ;
      RECT 9.400 7.505 9.570 8.515 ;
      RECT 9.885 7.505 10.055 8.515 ;
      RECT 10.370 7.505 10.540 8.515 ;
      RECT 10.855 7.505 11.025 8.515 ;
      RECT 11.340 7.505 11.510 8.515 ;
      RECT 11.825 7.505 11.995 8.515 ;
      RECT 12.310 7.505 12.480 8.515 ;
      RECT 12.795 7.505 12.965 8.515 ;
      RECT 13.280 7.505 13.450 8.515 ;
      RECT 13.765 7.505 13.935 8.515 ;
      RECT 14.250 7.505 14.420 8.515 ;
      RECT 14.735 7.505 14.905 8.515 ;
      RECT 15.220 7.505 15.390 8.515 ;
      RECT 15.705 7.505 15.875 8.515 ;
      RECT 16.190 7.505 16.360 8.515 ;
      RECT 16.675 7.505 16.845 8.515 ;
      RECT 17.160 7.505 17.330 8.515 ;
      RECT 17.645 7.505 17.815 8.515 ;
      RECT 18.130 7.505 18.300 8.515 ;
      RECT 18.615 7.505 18.785 8.515 ;
      RECT 19.100 7.505 19.270 8.515 ;
      RECT 19.585 7.505 19.755 8.515 ;
      RECT 20.070 7.505 20.240 8.515 ;
      RECT 20.555 7.505 20.725 8.515 ;
      RECT 21.040 7.505 21.210 8.515 ;
      RECT 21.525 7.505 21.695 8.515 ;
      RECT 22.010 7.505 22.180 8.515 ;
      RECT 22.495 7.505 22.665 8.515 ;
      RECT 22.980 7.505 23.150 8.515 ;
      RECT 23.465 7.505 23.635 8.515 ;
      RECT 23.950 7.505 24.120 8.515 ;
      RECT 24.435 7.505 24.605 8.515 ;
      RECT 24.920 7.505 25.090 8.515 ;
      RECT 25.405 7.505 25.575 8.515 ;
      RECT 25.890 7.505 26.060 8.515 ;
      RECT 26.860 7.505 27.030 8.515 ;
      RECT 27.345 7.505 27.515 8.515 ;
      RECT 27.830 7.505 28.000 8.515 ;
      RECT 28.315 7.505 28.485 8.515 ;
      RECT 28.800 7.505 28.970 8.515 ;
      RECT 29.285 7.505 29.455 8.515 ;
      RECT 29.770 7.505 29.940 8.515 ;
      RECT 30.255 7.505 30.425 8.515 ;
      RECT 30.740 7.505 30.910 8.515 ;
      RECT 31.225 7.505 31.395 8.515 ;
      RECT 31.710 7.505 31.880 8.515 ;
      RECT 1.155 8.780 1.535 9.110 ;
      RECT 6.975 8.780 7.385 9.110 ;
      RECT 26.375 8.780 26.785 9.110 ;
      RECT 31.985 8.780 32.365 9.110 ;
      RECT 16.840 8.860 24.440 9.030 ;
      RECT 0.180 9.530 33.340 9.940 ;
    LAYER met1 ;
      RECT 0.180 0.180 33.340 0.235 ;
      RECT 0.180 0.235 16.560 0.535 ;
      RECT 16.960 0.235 33.340 0.535 ;
      RECT 0.180 0.535 33.340 0.590 ;
      RECT 0.180 0.590 0.590 3.380 ;
      RECT 32.930 0.590 33.340 9.530 ;
      RECT 9.095 1.015 16.660 1.335 ;
      RECT 1.110 1.475 1.370 2.745 ;
      RECT 1.595 1.475 1.855 2.745 ;
      RECT 2.080 1.475 2.340 2.745 ;
      RECT 2.565 1.475 2.825 2.745 ;
      RECT 3.050 1.475 3.310 2.745 ;
      RECT 3.535 1.475 3.795 2.745 ;
      RECT 4.020 1.475 4.280 2.745 ;
      RECT 4.505 1.475 4.765 2.745 ;
      RECT 4.990 1.475 5.250 2.745 ;
      RECT 5.475 1.475 5.735 2.745 ;
      RECT 5.960 1.475 6.220 2.745 ;
      RECT 6.445 1.475 6.705 2.745 ;
      RECT 6.930 1.475 7.190 2.745 ;
      RECT 7.415 1.475 7.675 2.745 ;
      RECT 7.900 1.475 8.160 2.745 ;
      RECT 8.385 1.475 8.645 2.745 ;
      RECT 8.870 1.475 9.130 2.745 ;
      RECT 9.355 1.475 9.615 2.745 ;
      RECT 9.840 1.475 10.100 2.745 ;
      RECT 10.325 1.475 10.585 2.745 ;
      RECT 10.810 1.475 11.070 2.745 ;
      RECT 11.295 1.475 11.555 2.745 ;
      RECT 11.780 1.475 12.040 2.745 ;
      RECT 12.265 1.475 12.525 2.745 ;
      RECT 12.750 1.475 13.010 2.745 ;
      RECT 13.235 1.475 13.495 2.745 ;
      RECT 13.720 1.475 13.980 2.745 ;
      RECT 14.205 1.475 14.465 2.745 ;
      RECT 14.690 1.475 14.950 2.745 ;
      RECT 15.175 1.475 15.435 2.745 ;
      RECT 15.660 1.475 15.920 2.745 ;
      RECT 16.145 1.475 16.405 2.745 ;
      RECT 16.630 1.475 16.890 2.745 ;
      RECT 17.115 1.475 17.375 2.745 ;
      RECT 17.600 1.475 17.860 2.745 ;
      RECT 18.085 1.475 18.345 2.745 ;
      RECT 18.570 1.475 18.830 2.745 ;
      RECT 19.055 1.475 19.315 2.745 ;
      RECT 19.540 1.475 19.800 2.745 ;
      RECT 20.025 1.475 20.285 2.745 ;
      RECT 20.510 1.475 20.770 2.745 ;
      RECT 20.995 1.475 21.255 2.745 ;
      RECT 21.480 1.475 21.740 2.745 ;
      RECT 21.965 1.475 22.225 2.745 ;
      RECT 22.450 1.475 22.710 2.745 ;
      RECT 22.935 1.475 23.195 2.745 ;
      RECT 23.420 1.475 23.680 2.745 ;
      RECT 23.905 1.475 24.165 2.745 ;
      RECT 24.390 1.475 24.650 2.745 ;
      RECT 24.875 1.475 25.135 2.745 ;
      RECT 25.360 1.475 25.620 2.745 ;
      RECT 25.845 1.475 26.105 2.745 ;
      RECT 26.330 1.475 26.590 2.745 ;
      RECT 26.815 1.475 27.075 2.745 ;
      RECT 27.300 1.475 27.560 2.745 ;
      RECT 27.785 1.475 28.045 2.745 ;
      RECT 28.270 1.475 28.530 2.745 ;
      RECT 28.755 1.475 29.015 2.745 ;
      RECT 29.240 1.475 29.500 2.745 ;
      RECT 29.725 1.475 29.985 2.745 ;
      RECT 30.210 1.475 30.470 2.745 ;
      RECT 30.695 1.475 30.955 2.745 ;
      RECT 31.180 1.475 31.440 2.745 ;
      RECT 31.665 1.475 31.925 2.745 ;
      RECT 32.150 1.475 32.410 2.745 ;
      RECT 16.860 2.885 24.420 3.205 ;
      RECT 0.180 3.380 32.930 3.790 ;
      RECT 0.180 3.790 0.590 6.330 ;
      RECT 20.740 3.965 28.300 4.285 ;
      RECT 1.110 4.425 1.370 5.695 ;
      RECT 1.595 4.425 1.855 5.695 ;
      RECT 2.080 4.425 2.340 5.695 ;
      RECT 2.565 4.425 2.825 5.695 ;
      RECT 3.050 4.425 3.310 5.695 ;
      RECT 3.535 4.425 3.795 5.695 ;
      RECT 4.020 4.425 4.280 5.695 ;
      RECT 4.505 4.425 4.765 5.695 ;
      RECT 4.990 4.425 5.250 5.695 ;
      RECT 5.475 4.425 5.735 5.695 ;
      RECT 5.960 4.425 6.220 5.695 ;
      RECT 6.445 4.425 6.705 5.695 ;
      RECT 6.930 4.425 7.190 5.695 ;
      RECT 7.415 4.425 7.675 5.695 ;
      RECT 7.900 4.425 8.160 5.695 ;
      RECT 8.385 4.425 8.645 5.695 ;
      RECT 8.870 4.425 9.130 5.695 ;
      RECT 9.355 4.425 9.615 5.695 ;
      RECT 9.840 4.425 10.100 5.695 ;
      RECT 10.325 4.425 10.585 5.695 ;
      RECT 10.810 4.425 11.070 5.695 ;
      RECT 11.295 4.425 11.555 5.695 ;
      RECT 11.780 4.425 12.040 5.695 ;
      RECT 12.265 4.425 12.525 5.695 ;
      RECT 12.750 4.425 13.010 5.695 ;
      RECT 13.235 4.425 13.495 5.695 ;
      RECT 13.720 4.425 13.980 5.695 ;
      RECT 14.205 4.425 14.465 5.695 ;
      RECT 14.690 4.425 14.950 5.695 ;
      RECT 15.175 4.425 15.435 5.695 ;
      RECT 15.660 4.425 15.920 5.695 ;
      RECT 16.145 4.425 16.405 5.695 ;
      RECT 16.630 4.425 16.890 5.695 ;
      RECT 17.115 4.425 17.375 5.695 ;
      RECT 17.600 4.425 17.860 5.695 ;
      RECT 18.085 4.425 18.345 5.695 ;
      RECT 18.570 4.425 18.830 5.695 ;
      RECT 19.055 4.425 19.315 5.695 ;
      RECT 19.540 4.425 19.800 5.695 ;
      RECT 20.025 4.425 20.285 5.695 ;
      RECT 20.510 4.425 20.770 5.695 ;
      RECT 20.995 4.425 21.255 5.695 ;
      RECT 21.480 4.425 21.740 5.695 ;
      RECT 21.965 4.425 22.225 5.695 ;
      RECT 22.450 4.425 22.710 5.695 ;
      RECT 22.935 4.425 23.195 5.695 ;
      RECT 23.420 4.425 23.680 5.695 ;
      RECT 23.905 4.425 24.165 5.695 ;
      RECT 24.390 4.425 24.650 5.695 ;
      RECT 24.875 4.425 25.135 5.695 ;
      RECT 25.360 4.425 25.620 5.695 ;
      RECT 25.845 4.425 26.105 5.695 ;
      RECT 26.330 4.425 26.590 5.695 ;
      RECT 26.815 4.425 27.075 5.695 ;
      RECT 27.300 4.425 27.560 5.695 ;
      RECT 27.785 4.425 28.045 5.695 ;
      RECT 28.270 4.425 28.530 5.695 ;
      RECT 28.755 4.425 29.015 5.695 ;
      RECT 29.240 4.425 29.500 5.695 ;
      RECT 29.725 4.425 29.985 5.695 ;
      RECT 30.210 4.425 30.470 5.695 ;
      RECT 30.695 4.425 30.955 5.695 ;
      RECT 31.180 4.425 31.440 5.695 ;
      RECT 31.665 4.425 31.925 5.695 ;
      RECT 32.150 4.425 32.410 5.695 ;
      RECT 5.220 5.835 12.780 6.155 ;
      RECT 0.180 6.330 32.930 6.740 ;
      RECT 0.180 6.740 0.590 9.530 ;
      RECT 9.095 6.915 16.660 7.235 ;
      RECT 1.110 7.375 1.370 8.645 ;
      RECT 1.595 7.375 1.855 8.645 ;
      RECT 2.080 7.375 2.340 8.645 ;
      RECT 2.565 7.375 2.825 8.645 ;
      RECT 3.050 7.375 3.310 8.645 ;
      RECT 3.535 7.375 3.795 8.645 ;
      RECT 4.020 7.375 4.280 8.645 ;
      RECT 4.505 7.375 4.765 8.645 ;
      RECT 4.990 7.375 5.250 8.645 ;
      RECT 5.475 7.375 5.735 8.645 ;
      RECT 5.960 7.375 6.220 8.645 ;
      RECT 6.445 7.375 6.705 8.645 ;
      RECT 6.930 7.375 7.190 8.645 ;
      RECT 7.415 7.375 7.675 8.645 ;
      RECT 7.900 7.375 8.160 8.645 ;
      RECT 8.385 7.375 8.645 8.645 ;
      RECT 8.870 7.375 9.130 8.645 ;
      RECT 9.355 7.375 9.615 8.645 ;
      RECT 9.840 7.375 10.100 8.645 ;
      RECT 10.325 7.375 10.585 8.645 ;
      RECT 10.810 7.375 11.070 8.645 ;
      RECT 11.295 7.375 11.555 8.645 ;
      RECT 11.780 7.375 12.040 8.645 ;
      RECT 12.265 7.375 12.525 8.645 ;
      RECT 12.750 7.375 13.010 8.645 ;
      RECT 13.235 7.375 13.495 8.645 ;
      RECT 13.720 7.375 13.980 8.645 ;
      RECT 14.205 7.375 14.465 8.645 ;
      RECT 14.690 7.375 14.950 8.645 ;
      RECT 15.175 7.375 15.435 8.645 ;
      RECT 15.660 7.375 15.920 8.645 ;
      RECT 16.145 7.375 16.405 8.645 ;
      RECT 16.630 7.375 16.890 8.645 ;
      RECT 17.115 7.375 17.375 8.645 ;
      RECT 17.600 7.375 17.860 8.645 ;
      RECT 18.085 7.375 18.345 8.645 ;
      RECT 18.570 7.375 18.830 8.645 ;
      RECT 19.055 7.375 19.315 8.645 ;
      RECT 19.540 7.375 19.800 8.645 ;
      RECT 20.025 7.375 20.285 8.645 ;
      RECT 20.510 7.375 20.770 8.645 ;
      RECT 20.995 7.375 21.255 8.645 ;
      RECT 21.480 7.375 21.740 8.645 ;
      RECT 21.965 7.375 22.225 8.645 ;
      RECT 22.450 7.375 22.710 8.645 ;
      RECT 22.935 7.375 23.195 8.645 ;
      RECT 23.420 7.375 23.680 8.645 ;
      RECT 23.905 7.375 24.165 8.645 ;
      RECT 24.390 7.375 24.650 8.645 ;
      RECT 24.875 7.375 25.135 8.645 ;
      RECT 25.360 7.375 25.620 8.645 ;
      RECT 25.845 7.375 26.105 8.645 ;
      RECT 26.330 7.375 26.590 8.645 ;
      RECT 26.815 7.375 27.075 8.645 ;
      RECT 27.300 7.375 27.560 8.645 ;
      RECT 27.785 7.375 28.045 8.645 ;
      RECT 28.270 7.375 28.530 8.645 ;
      RECT 28.755 7.375 29.015 8.645 ;
      RECT 29.240 7.375 29.500 8.645 ;
      RECT 29.725 7.375 29.985 8.645 ;
      RECT 30.210 7.375 30.470 8.645 ;
      RECT 30.695 7.375 30.955 8.645 ;
      RECT 31.180 7.375 31.440 8.645 ;
      RECT 31.665 7.375 31.925 8.645 ;
      RECT 32.150 7.375 32.410 8.645 ;
      RECT 16.860 8.785 24.420 9.105 ;
      RECT 0.180 9.530 33.340 9.585 ;
      RECT 0.180 9.585 16.560 9.885 ;
      RECT 16.960 9.585 33.340 9.885 ;
      RECT 0.180 9.885 33.340 9.940 ;
    LAYER met2 ;
      RECT 1.115 1.035 13.310 1.315 ;
      RECT 13.810 1.035 32.405 1.315 ;
      RECT 1.115 1.550 32.405 1.830 ;
      RECT 1.115 1.970 32.405 1.980 ;
      RECT 1.080 1.980 32.440 2.240 ;
      RECT 1.115 2.240 32.405 2.250 ;
      RECT 1.115 2.390 32.405 2.670 ;
      RECT 1.115 2.905 32.405 3.185 ;
      RECT 1.115 3.985 32.405 4.265 ;
      RECT 1.115 4.500 32.405 4.780 ;
      RECT 1.115 4.920 32.405 4.930 ;
      RECT 1.080 4.930 32.440 5.190 ;
      RECT 1.115 5.190 32.405 5.200 ;
      RECT 1.115 5.340 32.405 5.620 ;
      RECT 1.115 5.855 32.405 6.135 ;
      RECT 1.115 6.935 32.405 7.215 ;
      RECT 1.115 7.450 32.405 7.730 ;
      RECT 1.115 7.870 32.405 7.880 ;
      RECT 1.080 7.880 32.440 8.140 ;
      RECT 1.115 8.140 32.405 8.150 ;
      RECT 1.115 8.290 32.405 8.570 ;
      RECT 1.115 8.805 19.710 9.085 ;
      RECT 20.210 8.805 32.405 9.085 ;
    LAYER met3 ;
      RECT 1.115 0.990 1.485 7.260 ;
      RECT 14.910 1.440 15.410 1.940 ;
      RECT 1.785 1.505 2.155 7.775 ;
      RECT 16.510 1.860 17.010 2.360 ;
      RECT 2.455 1.925 2.825 8.195 ;
      RECT 30.695 1.925 31.065 8.195 ;
      RECT 31.365 2.345 31.735 8.615 ;
      RECT 32.035 2.860 32.405 9.130 ;
      RECT 16.510 7.760 17.010 8.260 ;
      RECT 18.110 8.180 18.610 8.680 ;
  END
END pair_pfet_3row_none

END LIBRARY
