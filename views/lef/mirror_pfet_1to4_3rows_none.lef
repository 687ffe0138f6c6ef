# mirror_pfet_1to4_3rows_none, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_pfet_1to4_3rows_none
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_pfet_1to4_3rows_none 0 0 ;
  SIZE 9.910 BY 16.950 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.590 1.430 3.090 1.710 ;
    END
  END G
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.490 4.800 3.990 5.080 ;
    END
  END D2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.390 4.380 4.890 4.660 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 4.755 0.235 5.155 0.535 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 9.730 0.590 ;
      RECT 2.915 2.090 3.245 2.260 ;
      RECT 4.215 2.090 4.545 2.260 ;
      RECT 5.515 2.090 5.845 2.260 ;
      RECT 6.815 2.090 7.145 2.260 ;
      RECT 8.115 2.090 8.445 2.260 ;
      RECT 2.605 2.505 2.775 3.515 ;
      RECT 3.385 2.505 3.555 3.515 ;
      RECT 3.905 2.505 4.075 3.515 ;
      RECT 4.685 2.505 4.855 3.515 ;
      RECT 5.205 2.505 5.375 3.515 ;
      RECT 5.985 2.505 6.155 3.515 ;
      RECT 6.505 2.505 6.675 3.515 ;
      RECT 7.285 2.505 7.455 3.515 ;
      RECT 7.805 2.505 7.975 3.515 ;
      RECT 8.585 2.505 8.755 3.515 ;
      RECT 2.565 5.660 8.795 6.070 ;
      RECT 2.915 7.310 3.245 7.480 ;
      RECT 4.215 7.310 4.545 7.480 ;
      RECT 5.515 7.310 5.845 7.480 ;
      RECT 6.815 7.310 7.145 7.480 ;
      RECT 8.115 7.310 8.445 7.480 ;
      RECT 2.605 7.725 2.775 8.735 ;
      RECT 3.385 7.725 3.555 8.735 ;
      RECT 3.905 7.725 4.075 8.735 ;
      RECT 4.685 7.725 4.855 8.735 ;
      RECT 5.205 7.725 5.375 8.735 ;
      RECT 5.985 7.725 6.155 8.735 ;
      RECT 6.505 7.725 6.675 8.735 ;
      RECT 7.285 7.725 7.455 8.735 ;
      RECT 7.805 7.725 7.975 8.735 ;
      RECT 8.585 7.725 8.755 8.735 ;
      RECT 2.565 10.880 8.795 11.290 ;
      RECT 2.915 12.530 3.245 12.700 ;
      RECT 4.215 12.530 4.545 12.700 ;
      RECT 5.515 12.530 5.845 12.700 ;
      RECT 6.815 12.530 7.145 12.700 ;
      RECT 8.115 12.530 8.445 12.700 ;
      RECT 2.605 12.945 2.775 13.955 ;
      RECT 3.385 12.945 3.555 13.955 ;
      RECT 3.905 12.945 4.075 13.955 ;
      RECT 4.685 12.945 4.855 13.955 ;
      RECT 5.205 12.945 5.375 13.955 ;
      RECT 5.985 12.945 6.155 13.955 ;
      RECT 6.505 12.945 6.675 13.955 ;
      RECT 7.285 12.945 7.455 13.955 ;
      RECT 7.805 12.945 7.975 13.955 ;
      RECT 8.585 12.945 8.755 13.955 ;
      RECT 0.180 16.360 9.730 16.770 ;
    LAYER met1 ;
      RECT 0.180 0.180 9.730 0.235 ;
      RECT 0.180 0.235 4.755 0.535 ;
      RECT 5.155 0.235 9.730 0.535 ;
      RECT 0.180 0.535 9.730 0.590 ;
      RECT 0.180 0.590 0.590 16.360 ;
      RECT 9.320 0.590 9.730 16.360 ;
      RECT 2.950 0.990 3.210 2.060 ;
      RECT 4.250 0.990 4.510 2.060 ;
      RECT 6.850 0.990 7.110 2.060 ;
      RECT 8.150 0.990 8.410 2.060 ;
      RECT 1.860 1.410 2.120 15.960 ;
      RECT 5.550 1.410 5.810 2.060 ;
      RECT 2.890 2.060 3.270 2.290 ;
      RECT 4.190 2.060 4.570 2.290 ;
      RECT 5.490 2.060 5.870 2.290 ;
      RECT 6.790 2.060 7.170 2.290 ;
      RECT 8.090 2.060 8.470 2.290 ;
      RECT 2.560 2.505 2.820 4.260 ;
      RECT 3.340 2.505 3.600 4.260 ;
      RECT 3.860 2.505 4.120 4.260 ;
      RECT 4.640 2.505 4.900 4.260 ;
      RECT 5.160 2.505 5.420 4.680 ;
      RECT 5.940 2.505 6.200 5.100 ;
      RECT 6.460 2.505 6.720 4.260 ;
      RECT 7.240 2.505 7.500 4.260 ;
      RECT 7.760 2.505 8.020 4.260 ;
      RECT 8.540 2.505 8.800 4.260 ;
      RECT 1.440 4.360 1.700 15.120 ;
      RECT 1.020 4.780 1.280 15.540 ;
      RECT 2.565 5.660 9.320 6.070 ;
      RECT 2.950 6.210 3.210 7.280 ;
      RECT 8.150 6.210 8.410 7.280 ;
      RECT 4.250 6.630 4.510 7.280 ;
      RECT 5.550 6.630 5.810 7.280 ;
      RECT 6.850 6.630 7.110 7.280 ;
      RECT 2.890 7.280 3.270 7.510 ;
      RECT 4.190 7.280 4.570 7.510 ;
      RECT 5.490 7.280 5.870 7.510 ;
      RECT 6.790 7.280 7.170 7.510 ;
      RECT 8.090 7.280 8.470 7.510 ;
      RECT 2.560 7.725 2.820 9.480 ;
      RECT 3.340 7.725 3.600 9.480 ;
      RECT 3.860 7.725 4.120 9.900 ;
      RECT 4.640 7.725 4.900 10.320 ;
      RECT 5.160 7.725 5.420 9.900 ;
      RECT 5.940 7.725 6.200 10.740 ;
      RECT 6.460 7.725 6.720 9.900 ;
      RECT 7.240 7.725 7.500 10.320 ;
      RECT 7.760 7.725 8.020 9.480 ;
      RECT 8.540 7.725 8.800 9.480 ;
      RECT 2.565 10.880 9.320 11.290 ;
      RECT 2.950 11.430 3.210 12.500 ;
      RECT 4.250 11.430 4.510 12.500 ;
      RECT 6.850 11.430 7.110 12.500 ;
      RECT 8.150 11.430 8.410 12.500 ;
      RECT 5.550 11.850 5.810 12.500 ;
      RECT 2.890 12.500 3.270 12.730 ;
      RECT 4.190 12.500 4.570 12.730 ;
      RECT 5.490 12.500 5.870 12.730 ;
      RECT 6.790 12.500 7.170 12.730 ;
      RECT 8.090 12.500 8.470 12.730 ;
      RECT 2.560 12.945 2.820 14.700 ;
      RECT 3.340 12.945 3.600 14.700 ;
      RECT 3.860 12.945 4.120 14.700 ;
      RECT 4.640 12.945 4.900 14.700 ;
      RECT 5.160 12.945 5.420 15.120 ;
      RECT 5.940 12.945 6.200 15.540 ;
      RECT 6.460 12.945 6.720 14.700 ;
      RECT 7.240 12.945 7.500 14.700 ;
      RECT 7.760 12.945 8.020 14.700 ;
      RECT 8.540 12.945 8.800 14.700 ;
      RECT 0.180 16.360 9.730 16.770 ;
    LAYER met2 ;
      RECT 0.185 1.010 8.795 1.290 ;
      RECT 1.790 1.430 2.590 1.710 ;
      RECT 3.090 1.430 8.795 1.710 ;
      RECT 0.185 3.960 8.795 4.240 ;
      RECT 8.795 3.970 8.830 4.230 ;
      RECT 1.370 4.380 4.390 4.660 ;
      RECT 4.890 4.380 8.795 4.660 ;
      RECT 0.950 4.800 3.490 5.080 ;
      RECT 3.990 4.800 8.795 5.080 ;
      RECT 1.790 5.220 8.795 5.500 ;
      RECT 0.185 6.230 8.795 6.510 ;
      RECT 1.790 6.650 8.795 6.930 ;
      RECT 0.185 9.180 8.795 9.460 ;
      RECT 8.795 9.190 8.830 9.450 ;
      RECT 1.370 9.600 8.795 9.880 ;
      RECT 0.950 10.020 8.795 10.300 ;
      RECT 1.790 10.440 8.795 10.720 ;
      RECT 0.185 11.450 8.795 11.730 ;
      RECT 1.790 11.870 8.795 12.150 ;
      RECT 0.185 14.400 8.795 14.680 ;
      RECT 8.795 14.410 8.830 14.670 ;
      RECT 1.370 14.820 8.795 15.100 ;
      RECT 0.950 15.240 8.795 15.520 ;
      RECT 1.790 15.660 8.795 15.940 ;
  END
END mirror_pfet_1to4_3rows_none

END LIBRARY
