# mirror_pfet_1to4_3rows_none, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_pfet_1to4_3rows_none
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_pfet_1to4_3rows_none 0 0 ;
  SIZE 9.910 BY 17.690 ;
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
      RECT 2.565 5.840 8.795 6.250 ;
      RECT 2.915 7.680 3.245 7.850 ;
      RECT 4.215 7.680 4.545 7.850 ;
      RECT 5.515 7.680 5.845 7.850 ;
      RECT 6.815 7.680 7.145 7.850 ;
      RECT 8.115 7.680 8.445 7.850 ;
      RECT 2.605 8.095 2.775 9.105 ;
      RECT 3.385 8.095 3.555 9.105 ;
      RECT 3.905 8.095 4.075 9.105 ;
      RECT 4.685 8.095 4.855 9.105 ;
      RECT 5.205 8.095 5.375 9.105 ;
      RECT 5.985 8.095 6.155 9.105 ;
      RECT 6.505 8.095 6.675 9.105 ;
      RECT 7.285 8.095 7.455 9.105 ;
      RECT 7.805 8.095 7.975 9.105 ;
      RECT 8.585 8.095 8.755 9.105 ;
      RECT 2.565 11.430 8.795 11.840 ;
      RECT 2.915 13.270 3.245 13.440 ;
      RECT 4.215 13.270 4.545 13.440 ;
      RECT 5.515 13.270 5.845 13.440 ;
      RECT 6.815 13.270 7.145 13.440 ;
      RECT 8.115 13.270 8.445 13.440 ;
      RECT 2.605 13.685 2.775 14.695 ;
      RECT 3.385 13.685 3.555 14.695 ;
      RECT 3.905 13.685 4.075 14.695 ;
      RECT 4.685 13.685 4.855 14.695 ;
      RECT 5.205 13.685 5.375 14.695 ;
      RECT 5.985 13.685 6.155 14.695 ;
      RECT 6.505 13.685 6.675 14.695 ;
      RECT 7.285 13.685 7.455 14.695 ;
      RECT 7.805 13.685 7.975 14.695 ;
      RECT 8.585 13.685 8.755 14.695 ;
      RECT 0.180 17.100 9.730 17.510 ;
    LAYER met1 ;
      RECT 0.180 0.180 9.730 0.235 ;
      RECT 0.180 0.235 4.755 0.535 ;
      RECT 5.155 0.235 9.730 0.535 ;
      RECT 0.180 0.535 9.730 0.590 ;
      RECT 0.180 0.590 0.590 17.100 ;
      RECT 9.320 0.590 9.730 17.100 ;
      RECT 2.950 0.990 3.210 2.060 ;
      RECT 4.250 0.990 4.510 2.060 ;
      RECT 6.850 0.990 7.110 2.060 ;
      RECT 8.150 0.990 8.410 2.060 ;
      RECT 1.860 1.410 2.120 16.700 ;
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
      RECT 1.440 4.360 1.700 15.860 ;
      RECT 1.020 4.780 1.280 16.280 ;
      RECT 2.565 5.840 9.320 6.250 ;
      RECT 2.950 6.580 3.210 7.650 ;
      RECT 8.150 6.580 8.410 7.650 ;
      RECT 4.250 7.000 4.510 7.650 ;
      RECT 5.550 7.000 5.810 7.650 ;
      RECT 6.850 7.000 7.110 7.650 ;
      RECT 2.890 7.650 3.270 7.880 ;
      RECT 4.190 7.650 4.570 7.880 ;
      RECT 5.490 7.650 5.870 7.880 ;
      RECT 6.790 7.650 7.170 7.880 ;
      RECT 8.090 7.650 8.470 7.880 ;
      RECT 2.560 8.095 2.820 9.850 ;
      RECT 3.340 8.095 3.600 9.850 ;
      RECT 3.860 8.095 4.120 10.270 ;
      RECT 4.640 8.095 4.900 10.690 ;
      RECT 5.160 8.095 5.420 10.270 ;
      RECT 5.940 8.095 6.200 11.110 ;
      RECT 6.460 8.095 6.720 10.270 ;
      RECT 7.240 8.095 7.500 10.690 ;
      RECT 7.760 8.095 8.020 9.850 ;
      RECT 8.540 8.095 8.800 9.850 ;
      RECT 2.565 11.430 9.320 11.840 ;
      RECT 2.950 12.170 3.210 13.240 ;
      RECT 4.250 12.170 4.510 13.240 ;
      RECT 6.850 12.170 7.110 13.240 ;
      RECT 8.150 12.170 8.410 13.240 ;
      RECT 5.550 12.590 5.810 13.240 ;
      RECT 2.890 13.240 3.270 13.470 ;
      RECT 4.190 13.240 4.570 13.470 ;
      RECT 5.490 13.240 5.870 13.470 ;
      RECT 6.790 13.240 7.170 13.470 ;
      RECT 8.090 13.240 8.470 13.470 ;
      RECT 2.560 13.685 2.820 15.440 ;
      RECT 3.340 13.685 3.600 15.440 ;
      RECT 3.860 13.685 4.120 15.440 ;
      RECT 4.640 13.685 4.900 15.440 ;
      RECT 5.160 13.685 5.420 15.860 ;
      RECT 5.940 13.685 6.200 16.280 ;
      RECT 6.460 13.685 6.720 15.440 ;
      RECT 7.240 13.685 7.500 15.440 ;
      RECT 7.760 13.685 8.020 15.440 ;
      RECT 8.540 13.685 8.800 15.440 ;
      RECT 0.180 17.100 9.730 17.510 ;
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
      RECT 0.185 6.600 8.795 6.880 ;
      RECT 1.790 7.020 8.795 7.300 ;
      RECT 0.185 9.550 8.795 9.830 ;
      RECT 8.795 9.560 8.830 9.820 ;
      RECT 1.370 9.970 8.795 10.250 ;
      RECT 0.950 10.390 8.795 10.670 ;
      RECT 1.790 10.810 8.795 11.090 ;
      RECT 0.185 12.190 8.795 12.470 ;
      RECT 1.790 12.610 8.795 12.890 ;
      RECT 0.185 15.140 8.795 15.420 ;
      RECT 8.795 15.150 8.830 15.410 ;
      RECT 1.370 15.560 8.795 15.840 ;
      RECT 0.950 15.980 8.795 16.260 ;
      RECT 1.790 16.400 8.795 16.680 ;
  END
END mirror_pfet_1to4_3rows_none

END LIBRARY
