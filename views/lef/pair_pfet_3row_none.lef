# pair_pfet_3row_none, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_pfet_3row_none
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_pfet_3row_none 0 0 ;
  SIZE 33.520 BY 10.140 ;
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
        RECT 17.760 7.850 18.960 9.050 ;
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
        RECT 19.710 8.825 20.210 9.105 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 16.160 1.510 17.360 2.710 ;
      LAYER met4 ;
        RECT 16.160 7.430 17.360 8.630 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 16.560 0.235 16.960 0.535 ;
      LAYER met1 ;
        RECT 16.560 9.605 16.960 9.905 ;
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
      RECT 1.115 3.385 32.405 3.795 ;
      RECT 1.155 3.970 1.535 4.300 ;
      RECT 14.490 3.970 14.905 4.300 ;
      RECT 18.370 3.970 18.785 4.300 ;
      RECT 31.985 3.970 32.365 4.300 ;
      RECT 20.720 4.050 28.320 4.220 ;
      RECT 1.155 4.300 1.325 5.840 ;
      RECT 14.735 4.300 14.905 5.840 ;
      RECT 18.615 4.300 18.785 5.840 ;
      RECT 32.195 4.300 32.365 5.840 ;
      RECT 1.640 4.565 1.810 5.575 ;
      RECT 2.125 4.565 2.295 5.575 ;
      RECT 2.610 4.565 2.780 5.575 ;
      RECT 3.095 4.565 3.265 5.575 ;
      RECT 3.580 4.565 3.750 5.575 ;
      RECT 4.065 4.565 4.235 5.575 ;
      RECT 4.550 4.565 4.720 5.575 ;
      RECT 5.035 4.565 5.205 5.575 ;
      RECT 5.520 4.565 5.690 5.575 ;
      RECT 6.005 4.565 6.175 5.575 ;
      RECT 6.490 4.565 6.660 5.575 ;
      RECT 6.975 4.565 7.145 5.575 ;
      RECT 7.460 4.565 7.630 5.575 ;
      RECT 7.945 4.565 8.115 5.575 ;
      RECT 8.430 4.565 8.600 5.575 ;
      RECT 8.915 4.565 9.085 5.575 ;
      RECT 9.400 4.565 9.570 5.575 ;
      RECT 9.885 4.565 10.055 5.575 ;
      RECT 10.370 4.565 10.540 5.575 ;
      RECT 10.855 4.565 11.025 5.575 ;
      RECT 11.340 4.565 11.510 5.575 ;
      RECT 11.825 4.565 11.995 5.575 ;
      RECT 12.310 4.565 12.480 5.575 ;
      RECT 12.795 4.565 12.965 5.575 ;
      RECT 13.280 4.565 13.450 5.575 ;
      RECT 13.765 4.565 13.935 5.575 ;
      RECT 14.250 4.565 14.420 5.575 ;
      RECT 15.220 4.565 15.390 5.575 ;
      RECT 15.705 4.565 15.875 5.575 ;
      RECT 16.190 4.565 16.360 5.575 ;
      RECT 16.675 4.565 16.845 5.575 ;
      RECT 17.160 4.565 17.330 5.575 ;
      RECT 17.645 4.565 17.815 5.575 ;
      RECT 18.130 4.565 18.300 5.575 ;
      RECT 19.100 4.565 19.270 5.575 ;
      RECT 19.585 4.565 19.755 5.575 ;
      RECT 20.070 4.565 20.240 5.575 ;
      RECT 20.555 4.565 20.725 5.575 ;
      RECT 21.040 4.565 21.210 5.575 ;
      RECT 21.525 4.565 21.695 5.575 ;
      RECT 22.010 4.565 22.180 5.575 ;
      RECT 22.495 4.565 22.665 5.575 ;
      RECT 22.980 4.565 23.150 5.575 ;
      RECT 23.465 4.565 23.635 5.575 ;
      RECT 23.950 4.565 24.120 5.575 ;
      RECT 24.435 4.565 24.605 5.575 ;
      RECT 24.920 4.565 25.090 5.575 ;
      RECT 25.405 4.565 25.575 5.575 ;
      RECT 25.890 4.565 26.060 5.575 ;
      RECT 26.375 4.565 26.545 5.575 ;
      RECT 26.860 4.565 27.030 5.575 ;
      RECT 27.345 4.565 27.515 5.575 ;
      RECT 27.830 4.565 28.000 5.575 ;
      RECT 28.315 4.565 28.485 5.575 ;
      RECT 28.800 4.565 28.970 5.575 ;
      RECT 29.285 4.565 29.455 5.575 ;
      RECT 29.770 4.565 29.940 5.575 ;
      RECT 30.255 4.565 30.425 5.575 ;
      RECT 30.740 4.565 30.910 5.575 ;
      RECT 31.225 4.565 31.395 5.575 ;
      RECT 31.710 4.565 31.880 5.575 ;
      RECT 1.155 5.840 1.535 6.170 ;
      RECT 14.735 5.840 15.145 6.170 ;
      RECT 18.615 5.840 19.025 6.170 ;
      RECT 31.985 5.840 32.365 6.170 ;
      RECT 5.200 5.920 12.800 6.090 ;
      RECT 1.115 6.345 32.405 6.755 ;
      RECT 1.155 6.930 1.535 7.260 ;
      RECT 6.735 6.930 7.145 7.260 ;
      RECT 26.135 6.930 26.545 7.260 ;
      RECT 31.985 6.930 32.365 7.260 ;
      RECT 9.075 7.010 16.680 7.180 ;
      RECT 1.155 7.260 1.325 8.800 ;
      RECT 6.975 7.260 7.145 8.800 ;
      RECT 26.375 7.260 26.545 8.800 ;
      RECT 32.195 7.260 32.365 8.800 ;
      RECT 1.640 7.525 1.810 8.535 ;
      RECT 2.125 7.525 2.295 8.535 ;
      RECT 2.610 7.525 2.780 8.535 ;
      RECT 3.095 7.525 3.265 8.535 ;
      RECT 3.580 7.525 3.750 8.535 ;
      RECT 4.065 7.525 4.235 8.535 ;
      RECT 4.550 7.525 4.720 8.535 ;
      RECT 5.035 7.525 5.205 8.535 ;
      RECT 5.520 7.525 5.690 8.535 ;
      RECT 6.005 7.525 6.175 8.535 ;
      RECT 6.490 7.525 6.660 8.535 ;
      RECT 7.460 7.525 7.630 8.535 ;
      RECT 7.945 7.525 8.115 8.535 ;
      RECT 8.430 7.525 8.600 8.535 ;
      RECT 8.915 7.525 9.085 8.535 ;
      RECT 9.400 7.525 9.570 8.535 ;
      RECT 9.885 7.525 10.055 8.535 ;
      RECT 10.370 7.525 10.540 8.535 ;
      RECT 10.855 7.525 11.025 8.535 ;
      RECT 11.340 7.525 11.510 8.535 ;
      RECT 11.825 7.525 11.995 8.535 ;
      RECT 12.310 7.525 12.480 8.535 ;
      RECT 12.795 7.525 12.965 8.535 ;
      RECT 13.280 7.525 13.450 8.535 ;
      RECT 13.765 7.525 13.935 8.535 ;
      RECT 14.250 7.525 14.420 8.535 ;
      RECT 14.735 7.525 14.905 8.535 ;
      RECT 15.220 7.525 15.390 8.535 ;
      RECT 15.705 7.525 15.875 8.535 ;
      RECT 16.190 7.525 16.360 8.535 ;
      RECT 16.675 7.525 16.845 8.535 ;
      RECT 17.160 7.525 17.330 8.535 ;
      RECT 17.645 7.525 17.815 8.535 ;
      RECT 18.130 7.525 18.300 8.535 ;
      RECT 18.615 7.525 18.785 8.535 ;
      RECT 19.100 7.525 19.270 8.535 ;
      RECT 19.585 7.525 19.755 8.535 ;
      RECT 20.070 7.525 20.240 8.535 ;
      RECT 20.555 7.525 20.725 8.535 ;
      RECT 21.040 7.525 21.210 8.535 ;
      RECT 21.525 7.525 21.695 8.535 ;
      RECT 22.010 7.525 22.180 8.535 ;
      RECT 22.495 7.525 22.665 8.535 ;
      RECT 22.980 7.525 23.150 8.535 ;
      RECT 23.465 7.525 23.635 8.535 ;
      RECT 23.950 7.525 24.120 8.535 ;
      RECT 24.435 7.525 24.605 8.535 ;
      RECT 24.920 7.525 25.090 8.535 ;
      RECT 25.405 7.525 25.575 8.535 ;
      RECT 25.890 7.525 26.060 8.535 ;
      RECT 26.860 7.525 27.030 8.535 ;
      RECT 27.345 7.525 27.515 8.535 ;
      RECT 27.830 7.525 28.000 8.535 ;
      RECT 28.315 7.525 28.485 8.535 ;
      RECT 28.800 7.525 28.970 8.535 ;
      RECT 29.285 7.525 29.455 8.535 ;
      RECT 29.770 7.525 29.940 8.535 ;
      RECT 30.255 7.525 30.425 8.535 ;
      RECT 30.740 7.525 30.910 8.535 ;
      RECT 31.225 7.525 31.395 8.535 ;
      RECT 31.710 7.525 31.880 8.535 ;
      RECT 1.155 8.800 1.535 9.130 ;
      RECT 6.975 8.800 7.385 9.130 ;
      RECT 26.375 8.800 26.785 9.130 ;
      RECT 31.985 8.800 32.365 9.130 ;
      RECT 16.840 8.880 24.440 9.050 ;
      RECT 0.180 9.550 33.340 9.960 ;
    LAYER met1 ;
      RECT 0.180 0.180 33.340 0.235 ;
      RECT 0.180 0.235 16.560 0.535 ;
      RECT 16.960 0.235 33.340 0.535 ;
      RECT 0.180 0.535 33.340 0.590 ;
      RECT 0.180 0.590 0.590 3.385 ;
      RECT 32.930 0.590 33.340 9.550 ;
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
      RECT 0.180 3.385 32.930 3.795 ;
      RECT 0.180 3.795 0.590 6.345 ;
      RECT 20.740 3.975 28.300 4.295 ;
      RECT 1.110 4.435 1.370 5.705 ;
      RECT 1.595 4.435 1.855 5.705 ;
      RECT 2.080 4.435 2.340 5.705 ;
      RECT 2.565 4.435 2.825 5.705 ;
      RECT 3.050 4.435 3.310 5.705 ;
      RECT 3.535 4.435 3.795 5.705 ;
      RECT 4.020 4.435 4.280 5.705 ;
      RECT 4.505 4.435 4.765 5.705 ;
      RECT 4.990 4.435 5.250 5.705 ;
      RECT 5.475 4.435 5.735 5.705 ;
      RECT 5.960 4.435 6.220 5.705 ;
      RECT 6.445 4.435 6.705 5.705 ;
      RECT 6.930 4.435 7.190 5.705 ;
      RECT 7.415 4.435 7.675 5.705 ;
      RECT 7.900 4.435 8.160 5.705 ;
      RECT 8.385 4.435 8.645 5.705 ;
      RECT 8.870 4.435 9.130 5.705 ;
      RECT 9.355 4.435 9.615 5.705 ;
      RECT 9.840 4.435 10.100 5.705 ;
      RECT 10.325 4.435 10.585 5.705 ;
      RECT 10.810 4.435 11.070 5.705 ;
      RECT 11.295 4.435 11.555 5.705 ;
      RECT 11.780 4.435 12.040 5.705 ;
      RECT 12.265 4.435 12.525 5.705 ;
      RECT 12.750 4.435 13.010 5.705 ;
      RECT 13.235 4.435 13.495 5.705 ;
      RECT 13.720 4.435 13.980 5.705 ;
      RECT 14.205 4.435 14.465 5.705 ;
      RECT 14.690 4.435 14.950 5.705 ;
      RECT 15.175 4.435 15.435 5.705 ;
      RECT 15.660 4.435 15.920 5.705 ;
      RECT 16.145 4.435 16.405 5.705 ;
      RECT 16.630 4.435 16.890 5.705 ;
      RECT 17.115 4.435 17.375 5.705 ;
      RECT 17.600 4.435 17.860 5.705 ;
      RECT 18.085 4.435 18.345 5.705 ;
      RECT 18.570 4.435 18.830 5.705 ;
      RECT 19.055 4.435 19.315 5.705 ;
      RECT 19.540 4.435 19.800 5.705 ;
      RECT 20.025 4.435 20.285 5.705 ;
      RECT 20.510 4.435 20.770 5.705 ;
      RECT 20.995 4.435 21.255 5.705 ;
      RECT 21.480 4.435 21.740 5.705 ;
      RECT 21.965 4.435 22.225 5.705 ;
      RECT 22.450 4.435 22.710 5.705 ;
      RECT 22.935 4.435 23.195 5.705 ;
      RECT 23.420 4.435 23.680 5.705 ;
      RECT 23.905 4.435 24.165 5.705 ;
      RECT 24.390 4.435 24.650 5.705 ;
      RECT 24.875 4.435 25.135 5.705 ;
      RECT 25.360 4.435 25.620 5.705 ;
      RECT 25.845 4.435 26.105 5.705 ;
      RECT 26.330 4.435 26.590 5.705 ;
      RECT 26.815 4.435 27.075 5.705 ;
      RECT 27.300 4.435 27.560 5.705 ;
      RECT 27.785 4.435 28.045 5.705 ;
      RECT 28.270 4.435 28.530 5.705 ;
      RECT 28.755 4.435 29.015 5.705 ;
      RECT 29.240 4.435 29.500 5.705 ;
      RECT 29.725 4.435 29.985 5.705 ;
      RECT 30.210 4.435 30.470 5.705 ;
      RECT 30.695 4.435 30.955 5.705 ;
      RECT 31.180 4.435 31.440 5.705 ;
      RECT 31.665 4.435 31.925 5.705 ;
      RECT 32.150 4.435 32.410 5.705 ;
      RECT 5.220 5.845 12.780 6.165 ;
      RECT 0.180 6.345 32.930 6.755 ;
      RECT 0.180 6.755 0.590 9.550 ;
      RECT 9.095 6.935 16.660 7.255 ;
      RECT 1.110 7.395 1.370 8.665 ;
      RECT 1.595 7.395 1.855 8.665 ;
      RECT 2.080 7.395 2.340 8.665 ;
      RECT 2.565 7.395 2.825 8.665 ;
      RECT 3.050 7.395 3.310 8.665 ;
      RECT 3.535 7.395 3.795 8.665 ;
      RECT 4.020 7.395 4.280 8.665 ;
      RECT 4.505 7.395 4.765 8.665 ;
      RECT 4.990 7.395 5.250 8.665 ;
      RECT 5.475 7.395 5.735 8.665 ;
      RECT 5.960 7.395 6.220 8.665 ;
      RECT 6.445 7.395 6.705 8.665 ;
      RECT 6.930 7.395 7.190 8.665 ;
      RECT 7.415 7.395 7.675 8.665 ;
      RECT 7.900 7.395 8.160 8.665 ;
      RECT 8.385 7.395 8.645 8.665 ;
      RECT 8.870 7.395 9.130 8.665 ;
      RECT 9.355 7.395 9.615 8.665 ;
      RECT 9.840 7.395 10.100 8.665 ;
      RECT 10.325 7.395 10.585 8.665 ;
      RECT 10.810 7.395 11.070 8.665 ;
      RECT 11.295 7.395 11.555 8.665 ;
      RECT 11.780 7.395 12.040 8.665 ;
      RECT 12.265 7.395 12.525 8.665 ;
      RECT 12.750 7.395 13.010 8.665 ;
      RECT 13.235 7.395 13.495 8.665 ;
      RECT 13.720 7.395 13.980 8.665 ;
      RECT 14.205 7.395 14.465 8.665 ;
      RECT 14.690 7.395 14.950 8.665 ;
      RECT 15.175 7.395 15.435 8.665 ;
      RECT 15.660 7.395 15.920 8.665 ;
      RECT 16.145 7.395 16.405 8.665 ;
      RECT 16.630 7.395 16.890 8.665 ;
      RECT 17.115 7.395 17.375 8.665 ;
      RECT 17.600 7.395 17.860 8.665 ;
      RECT 18.085 7.395 18.345 8.665 ;
      RECT 18.570 7.395 18.830 8.665 ;
      RECT 19.055 7.395 19.315 8.665 ;
      RECT 19.540 7.395 19.800 8.665 ;
      RECT 20.025 7.395 20.285 8.665 ;
      RECT 20.510 7.395 20.770 8.665 ;
      RECT 20.995 7.395 21.255 8.665 ;
      RECT 21.480 7.395 21.740 8.665 ;
      RECT 21.965 7.395 22.225 8.665 ;
      RECT 22.450 7.395 22.710 8.665 ;
      RECT 22.935 7.395 23.195 8.665 ;
      RECT 23.420 7.395 23.680 8.665 ;
      RECT 23.905 7.395 24.165 8.665 ;
      RECT 24.390 7.395 24.650 8.665 ;
      RECT 24.875 7.395 25.135 8.665 ;
      RECT 25.360 7.395 25.620 8.665 ;
      RECT 25.845 7.395 26.105 8.665 ;
      RECT 26.330 7.395 26.590 8.665 ;
      RECT 26.815 7.395 27.075 8.665 ;
      RECT 27.300 7.395 27.560 8.665 ;
      RECT 27.785 7.395 28.045 8.665 ;
      RECT 28.270 7.395 28.530 8.665 ;
      RECT 28.755 7.395 29.015 8.665 ;
      RECT 29.240 7.395 29.500 8.665 ;
      RECT 29.725 7.395 29.985 8.665 ;
      RECT 30.210 7.395 30.470 8.665 ;
      RECT 30.695 7.395 30.955 8.665 ;
      RECT 31.180 7.395 31.440 8.665 ;
      RECT 31.665 7.395 31.925 8.665 ;
      RECT 32.150 7.395 32.410 8.665 ;
      RECT 16.860 8.805 24.420 9.125 ;
      RECT 0.180 9.550 33.340 9.605 ;
      RECT 0.180 9.605 16.560 9.905 ;
      RECT 16.960 9.605 33.340 9.905 ;
      RECT 0.180 9.905 33.340 9.960 ;
    LAYER met2 ;
      RECT 1.115 1.035 13.310 1.315 ;
      RECT 13.810 1.035 32.405 1.315 ;
      RECT 1.115 1.550 32.405 1.830 ;
      RECT 1.115 1.970 32.405 1.980 ;
      RECT 1.080 1.980 32.440 2.240 ;
      RECT 1.115 2.240 32.405 2.250 ;
      RECT 1.115 2.390 32.405 2.670 ;
      RECT 1.115 2.905 32.405 3.185 ;
      RECT 1.115 3.995 32.405 4.275 ;
      RECT 1.115 4.510 32.405 4.790 ;
      RECT 1.115 4.930 32.405 4.940 ;
      RECT 1.080 4.940 32.440 5.200 ;
      RECT 1.115 5.200 32.405 5.210 ;
      RECT 1.115 5.350 32.405 5.630 ;
      RECT 1.115 5.865 32.405 6.145 ;
      RECT 1.115 6.955 32.405 7.235 ;
      RECT 1.115 7.470 32.405 7.750 ;
      RECT 1.115 7.890 32.405 7.900 ;
      RECT 1.080 7.900 32.440 8.160 ;
      RECT 1.115 8.160 32.405 8.170 ;
      RECT 1.115 8.310 32.405 8.590 ;
      RECT 1.115 8.825 19.710 9.105 ;
      RECT 20.210 8.825 32.405 9.105 ;
    LAYER met3 ;
      RECT 1.115 0.990 1.485 7.280 ;
      RECT 14.910 1.440 15.410 1.940 ;
      RECT 1.785 1.505 2.155 7.795 ;
      RECT 16.510 1.860 17.010 2.360 ;
      RECT 2.455 1.925 2.825 8.215 ;
      RECT 30.695 1.925 31.065 8.215 ;
      RECT 31.365 2.345 31.735 8.635 ;
      RECT 32.035 2.860 32.405 9.150 ;
      RECT 16.510 7.780 17.010 8.280 ;
      RECT 18.110 8.200 18.610 8.700 ;
  END
END pair_pfet_3row_none

END LIBRARY
