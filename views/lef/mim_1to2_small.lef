# mim_1to2_small, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mim_1to2_small
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mim_1to2_small 0 0 ;
  SIZE 34.650 BY 41.640 ;
  PIN P1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.500 0.440 5.000 0.720 ;
    END
  END P1
  PIN N1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.600 0.860 4.100 1.140 ;
    END
  END N1
  PIN P2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.800 1.700 2.300 1.980 ;
    END
  END P2
  PIN N2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.900 2.120 1.400 2.400 ;
    END
  END N2
  PIN DUM
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.020 0.500 0.300 ;
    END
  END DUM
  OBS
    LAYER met1 ;
      RECT 0.120 0.000 0.380 41.640 ;
      RECT 2.820 0.000 3.080 41.640 ;
      RECT 5.520 0.000 5.780 41.640 ;
      RECT 4.620 0.420 4.880 39.540 ;
      RECT 3.720 0.840 3.980 39.960 ;
      RECT 1.920 1.680 2.180 40.800 ;
      RECT 1.020 2.100 1.280 41.220 ;
    LAYER met2 ;
      RECT 0.500 0.020 33.450 0.300 ;
      RECT 5.000 0.440 33.450 0.720 ;
      RECT 4.100 0.860 33.450 1.140 ;
      RECT 0.000 1.280 33.450 1.560 ;
      RECT 2.300 1.700 33.450 1.980 ;
      RECT 1.400 2.120 33.450 2.400 ;
      RECT 0.000 2.540 33.450 2.820 ;
      RECT 0.000 9.720 33.450 10.000 ;
      RECT 4.500 10.140 33.450 10.420 ;
      RECT 3.600 10.560 33.450 10.840 ;
      RECT 0.000 10.980 33.450 11.260 ;
      RECT 1.800 11.400 33.450 11.680 ;
      RECT 0.900 11.820 33.450 12.100 ;
      RECT 0.000 12.240 33.450 12.520 ;
      RECT 0.000 19.420 33.450 19.700 ;
      RECT 4.500 19.840 33.450 20.120 ;
      RECT 3.600 20.260 33.450 20.540 ;
      RECT 0.000 20.680 33.450 20.960 ;
      RECT 1.800 21.100 33.450 21.380 ;
      RECT 0.900 21.520 33.450 21.800 ;
      RECT 0.000 21.940 33.450 22.220 ;
      RECT 0.000 29.120 33.450 29.400 ;
      RECT 4.500 29.540 33.450 29.820 ;
      RECT 3.600 29.960 33.450 30.240 ;
      RECT 0.000 30.380 33.450 30.660 ;
      RECT 1.800 30.800 33.450 31.080 ;
      RECT 0.900 31.220 33.450 31.500 ;
      RECT 0.000 31.640 33.450 31.920 ;
      RECT 0.000 38.820 33.450 39.100 ;
      RECT 4.500 39.240 33.450 39.520 ;
      RECT 3.600 39.660 33.450 39.940 ;
      RECT 0.000 40.080 33.450 40.360 ;
      RECT 1.800 40.500 33.450 40.780 ;
      RECT 0.900 40.920 33.450 41.200 ;
      RECT 0.000 41.340 33.450 41.620 ;
    LAYER met3 ;
      RECT 8.640 2.430 9.140 4.130 ;
      RECT 14.120 2.430 14.620 4.130 ;
      RECT 19.600 2.430 20.100 4.130 ;
      RECT 25.080 2.430 25.580 4.130 ;
      RECT 30.560 2.430 31.060 4.130 ;
      RECT 7.250 4.130 11.530 8.410 ;
      RECT 12.730 4.130 17.010 8.410 ;
      RECT 18.210 4.130 22.490 8.410 ;
      RECT 23.690 4.130 27.970 8.410 ;
      RECT 29.170 4.130 33.450 8.410 ;
      RECT 9.640 9.610 10.140 10.110 ;
      RECT 15.120 9.610 15.620 10.110 ;
      RECT 20.600 9.610 21.100 10.110 ;
      RECT 26.080 9.610 26.580 10.110 ;
      RECT 31.560 9.610 32.060 10.110 ;
      RECT 19.600 10.450 20.100 13.830 ;
      RECT 25.080 11.290 25.580 13.830 ;
      RECT 14.120 11.710 14.620 13.830 ;
      RECT 8.640 12.130 9.140 13.830 ;
      RECT 30.560 12.130 31.060 13.830 ;
      RECT 7.250 13.830 11.530 18.110 ;
      RECT 12.730 13.830 17.010 18.110 ;
      RECT 18.210 13.830 22.490 18.110 ;
      RECT 23.690 13.830 27.970 18.110 ;
      RECT 29.170 13.830 33.450 18.110 ;
      RECT 9.640 19.310 10.140 19.810 ;
      RECT 31.560 19.310 32.060 19.810 ;
      RECT 19.600 19.730 20.100 23.530 ;
      RECT 20.600 19.730 21.100 20.230 ;
      RECT 15.120 20.990 15.620 21.490 ;
      RECT 25.080 20.990 25.580 23.530 ;
      RECT 14.120 21.410 14.620 23.530 ;
      RECT 26.080 21.410 26.580 21.910 ;
      RECT 8.640 21.830 9.140 23.530 ;
      RECT 30.560 21.830 31.060 23.530 ;
      RECT 7.250 23.530 11.530 27.810 ;
      RECT 12.730 23.530 17.010 27.810 ;
      RECT 18.210 23.530 22.490 27.810 ;
      RECT 23.690 23.530 27.970 27.810 ;
      RECT 29.170 23.530 33.450 27.810 ;
      RECT 9.640 29.010 10.140 29.510 ;
      RECT 31.560 29.010 32.060 29.510 ;
      RECT 20.600 29.850 21.100 30.350 ;
      RECT 15.120 30.690 15.620 31.190 ;
      RECT 26.080 31.110 26.580 31.610 ;
      RECT 8.640 31.530 9.140 33.230 ;
      RECT 14.120 31.530 14.620 33.230 ;
      RECT 19.600 31.530 20.100 33.230 ;
      RECT 25.080 31.530 25.580 33.230 ;
      RECT 30.560 31.530 31.060 33.230 ;
      RECT 7.250 33.230 11.530 37.510 ;
      RECT 12.730 33.230 17.010 37.510 ;
      RECT 18.210 33.230 22.490 37.510 ;
      RECT 23.690 33.230 27.970 37.510 ;
      RECT 29.170 33.230 33.450 37.510 ;
      RECT 9.640 38.710 10.140 39.210 ;
      RECT 15.120 38.710 15.620 39.210 ;
      RECT 20.600 38.710 21.100 39.210 ;
      RECT 26.080 38.710 26.580 39.210 ;
      RECT 31.560 38.710 32.060 39.210 ;
    LAYER met4 ;
      RECT 7.390 4.270 11.390 8.270 ;
      RECT 12.870 4.270 16.870 8.270 ;
      RECT 18.350 4.270 22.350 8.270 ;
      RECT 23.830 4.270 27.830 8.270 ;
      RECT 29.310 4.270 33.310 8.270 ;
      RECT 9.640 8.270 10.140 10.110 ;
      RECT 15.120 8.270 15.620 10.110 ;
      RECT 20.600 8.270 21.100 10.110 ;
      RECT 26.080 8.270 26.580 10.110 ;
      RECT 31.560 8.270 32.060 10.110 ;
      RECT 7.390 13.970 11.390 17.970 ;
      RECT 12.870 13.970 16.870 17.970 ;
      RECT 18.350 13.970 22.350 17.970 ;
      RECT 23.830 13.970 27.830 17.970 ;
      RECT 29.310 13.970 33.310 17.970 ;
      RECT 9.640 17.970 10.140 19.810 ;
      RECT 15.120 17.970 15.620 21.490 ;
      RECT 20.600 17.970 21.100 20.230 ;
      RECT 26.080 17.970 26.580 21.910 ;
      RECT 31.560 17.970 32.060 19.810 ;
      RECT 7.390 23.670 11.390 27.670 ;
      RECT 12.870 23.670 16.870 27.670 ;
      RECT 18.350 23.670 22.350 27.670 ;
      RECT 23.830 23.670 27.830 27.670 ;
      RECT 29.310 23.670 33.310 27.670 ;
      RECT 9.640 27.670 10.140 29.510 ;
      RECT 15.120 27.670 15.620 31.190 ;
      RECT 20.600 27.670 21.100 30.350 ;
      RECT 26.080 27.670 26.580 31.610 ;
      RECT 31.560 27.670 32.060 29.510 ;
      RECT 7.390 33.370 11.390 37.370 ;
      RECT 12.870 33.370 16.870 37.370 ;
      RECT 18.350 33.370 22.350 37.370 ;
      RECT 23.830 33.370 27.830 37.370 ;
      RECT 29.310 33.370 33.310 37.370 ;
      RECT 9.640 37.370 10.140 39.210 ;
      RECT 15.120 37.370 15.620 39.210 ;
      RECT 20.600 37.370 21.100 39.210 ;
      RECT 26.080 37.370 26.580 39.210 ;
      RECT 31.560 37.370 32.060 39.210 ;
  END
END mim_1to2_small

END LIBRARY
