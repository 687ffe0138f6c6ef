# mim_c1c2, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mim_c1c2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mim_c1c2 0 0 ;
  SIZE 95.890 BY 79.340 ;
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
      RECT 0.120 0.000 0.380 79.340 ;
      RECT 2.820 0.000 3.080 79.340 ;
      RECT 5.520 0.000 5.780 79.340 ;
      RECT 4.620 0.420 4.880 77.240 ;
      RECT 3.720 0.840 3.980 77.660 ;
      RECT 1.920 1.680 2.180 78.500 ;
      RECT 1.020 2.100 1.280 78.920 ;
    LAYER met2 ;
      RECT 0.500 0.020 94.690 0.300 ;
      RECT 5.000 0.440 94.690 0.720 ;
      RECT 4.100 0.860 94.690 1.140 ;
      RECT 0.000 1.280 94.690 1.560 ;
      RECT 2.300 1.700 94.690 1.980 ;
      RECT 1.400 2.120 94.690 2.400 ;
      RECT 0.000 2.540 94.690 2.820 ;
      RECT 0.000 15.320 94.690 15.600 ;
      RECT 4.500 15.740 94.690 16.020 ;
      RECT 3.600 16.160 94.690 16.440 ;
      RECT 0.000 16.580 94.690 16.860 ;
      RECT 1.800 17.000 94.690 17.280 ;
      RECT 0.900 17.420 94.690 17.700 ;
      RECT 0.000 17.840 94.690 18.120 ;
      RECT 0.000 30.620 94.690 30.900 ;
      RECT 4.500 31.040 94.690 31.320 ;
      RECT 3.600 31.460 94.690 31.740 ;
      RECT 0.000 31.880 94.690 32.160 ;
      RECT 1.800 32.300 94.690 32.580 ;
      RECT 0.900 32.720 94.690 33.000 ;
      RECT 0.000 33.140 94.690 33.420 ;
      RECT 0.000 45.920 94.690 46.200 ;
      RECT 4.500 46.340 94.690 46.620 ;
      RECT 3.600 46.760 94.690 47.040 ;
      RECT 0.000 47.180 94.690 47.460 ;
      RECT 1.800 47.600 94.690 47.880 ;
      RECT 0.900 48.020 94.690 48.300 ;
      RECT 0.000 48.440 94.690 48.720 ;
      RECT 0.000 61.220 94.690 61.500 ;
      RECT 4.500 61.640 94.690 61.920 ;
      RECT 3.600 62.060 94.690 62.340 ;
      RECT 0.000 62.480 94.690 62.760 ;
      RECT 1.800 62.900 94.690 63.180 ;
      RECT 0.900 63.320 94.690 63.600 ;
      RECT 0.000 63.740 94.690 64.020 ;
      RECT 0.000 76.520 94.690 76.800 ;
      RECT 4.500 76.940 94.690 77.220 ;
      RECT 3.600 77.360 94.690 77.640 ;
      RECT 0.000 77.780 94.690 78.060 ;
      RECT 1.800 78.200 94.690 78.480 ;
      RECT 0.900 78.620 94.690 78.900 ;
      RECT 0.000 79.040 94.690 79.320 ;
    LAYER met3 ;
      RECT 11.440 2.430 11.940 4.130 ;
      RECT 22.520 2.430 23.020 4.130 ;
      RECT 33.600 2.430 34.100 4.130 ;
      RECT 44.680 2.430 45.180 4.130 ;
      RECT 55.760 2.430 56.260 4.130 ;
      RECT 66.840 2.430 67.340 4.130 ;
      RECT 77.920 2.430 78.420 4.130 ;
      RECT 89.000 2.430 89.500 4.130 ;
      RECT 7.250 4.130 17.130 14.010 ;
      RECT 18.330 4.130 28.210 14.010 ;
      RECT 29.410 4.130 39.290 14.010 ;
      RECT 40.490 4.130 50.370 14.010 ;
      RECT 51.570 4.130 61.450 14.010 ;
      RECT 62.650 4.130 72.530 14.010 ;
      RECT 73.730 4.130 83.610 14.010 ;
      RECT 84.810 4.130 94.690 14.010 ;
      RECT 12.440 15.210 12.940 15.710 ;
      RECT 23.520 15.210 24.020 15.710 ;
      RECT 34.600 15.210 35.100 15.710 ;
      RECT 45.680 15.210 46.180 15.710 ;
      RECT 56.760 15.210 57.260 15.710 ;
      RECT 67.840 15.210 68.340 15.710 ;
      RECT 78.920 15.210 79.420 15.710 ;
      RECT 90.000 15.210 90.500 15.710 ;
      RECT 55.760 15.630 56.260 19.430 ;
      RECT 33.600 16.050 34.100 19.430 ;
      RECT 44.680 16.890 45.180 19.430 ;
      RECT 77.920 16.890 78.420 19.430 ;
      RECT 22.520 17.310 23.020 19.430 ;
      RECT 66.840 17.310 67.340 19.430 ;
      RECT 11.440 17.730 11.940 19.430 ;
      RECT 89.000 17.730 89.500 19.430 ;
      RECT 7.250 19.430 17.130 29.310 ;
      RECT 18.330 19.430 28.210 29.310 ;
      RECT 29.410 19.430 39.290 29.310 ;
      RECT 40.490 19.430 50.370 29.310 ;
      RECT 51.570 19.430 61.450 29.310 ;
      RECT 62.650 19.430 72.530 29.310 ;
      RECT 73.730 19.430 83.610 29.310 ;
      RECT 84.810 19.430 94.690 29.310 ;
      RECT 12.440 30.510 12.940 31.010 ;
      RECT 90.000 30.510 90.500 31.010 ;
      RECT 34.600 30.930 35.100 31.430 ;
      RECT 77.920 30.930 78.420 34.730 ;
      RECT 22.520 31.350 23.020 34.730 ;
      RECT 56.760 31.350 57.260 31.850 ;
      RECT 23.520 32.190 24.020 32.690 ;
      RECT 44.680 32.190 45.180 34.730 ;
      RECT 66.840 32.190 67.340 34.730 ;
      RECT 67.840 32.190 68.340 32.690 ;
      RECT 33.600 32.610 34.100 34.730 ;
      RECT 45.680 32.610 46.180 33.110 ;
      RECT 55.760 32.610 56.260 34.730 ;
      RECT 78.920 32.610 79.420 33.110 ;
      RECT 11.440 33.030 11.940 34.730 ;
      RECT 89.000 33.030 89.500 34.730 ;
      RECT 7.250 34.730 17.130 44.610 ;
      RECT 18.330 34.730 28.210 44.610 ;
      RECT 29.410 34.730 39.290 44.610 ;
      RECT 40.490 34.730 50.370 44.610 ;
      RECT 51.570 34.730 61.450 44.610 ;
      RECT 62.650 34.730 72.530 44.610 ;
      RECT 73.730 34.730 83.610 44.610 ;
      RECT 84.810 34.730 94.690 44.610 ;
      RECT 12.440 45.810 12.940 46.310 ;
      RECT 90.000 45.810 90.500 46.310 ;
      RECT 23.520 46.230 24.020 46.730 ;
      RECT 66.840 46.230 67.340 50.030 ;
      RECT 44.680 46.650 45.180 50.030 ;
      RECT 78.920 46.650 79.420 47.150 ;
      RECT 33.600 47.490 34.100 50.030 ;
      RECT 34.600 47.490 35.100 47.990 ;
      RECT 56.760 47.490 57.260 47.990 ;
      RECT 77.920 47.490 78.420 50.030 ;
      RECT 22.520 47.910 23.020 50.030 ;
      RECT 45.680 47.910 46.180 48.410 ;
      RECT 55.760 47.910 56.260 50.030 ;
      RECT 67.840 47.910 68.340 48.410 ;
      RECT 11.440 48.330 11.940 50.030 ;
      RECT 89.000 48.330 89.500 50.030 ;
      RECT 7.250 50.030 17.130 59.910 ;
      RECT 18.330 50.030 28.210 59.910 ;
      RECT 29.410 50.030 39.290 59.910 ;
      RECT 40.490 50.030 50.370 59.910 ;
      RECT 51.570 50.030 61.450 59.910 ;
      RECT 62.650 50.030 72.530 59.910 ;
      RECT 73.730 50.030 83.610 59.910 ;
      RECT 84.810 50.030 94.690 59.910 ;
      RECT 12.440 61.110 12.940 61.610 ;
      RECT 90.000 61.110 90.500 61.610 ;
      RECT 45.680 61.530 46.180 62.030 ;
      RECT 67.840 61.950 68.340 62.450 ;
      RECT 23.520 62.790 24.020 63.290 ;
      RECT 56.760 62.790 57.260 63.290 ;
      RECT 34.600 63.210 35.100 63.710 ;
      RECT 78.920 63.210 79.420 63.710 ;
      RECT 11.440 63.630 11.940 65.330 ;
      RECT 22.520 63.630 23.020 65.330 ;
      RECT 33.600 63.630 34.100 65.330 ;
      RECT 44.680 63.630 45.180 65.330 ;
      RECT 55.760 63.630 56.260 65.330 ;
      RECT 66.840 63.630 67.340 65.330 ;
      RECT 77.920 63.630 78.420 65.330 ;
      RECT 89.000 63.630 89.500 65.330 ;
      RECT 7.250 65.330 17.130 75.210 ;
      RECT 18.330 65.330 28.210 75.210 ;
      RECT 29.410 65.330 39.290 75.210 ;
      RECT 40.490 65.330 50.370 75.210 ;
      RECT 51.570 65.330 61.450 75.210 ;
      RECT 62.650 65.330 72.530 75.210 ;
      RECT 73.730 65.330 83.610 75.210 ;
      RECT 84.810 65.330 94.690 75.210 ;
      RECT 12.440 76.410 12.940 76.910 ;
      RECT 23.520 76.410 24.020 76.910 ;
      RECT 34.600 76.410 35.100 76.910 ;
      RECT 45.680 76.410 46.180 76.910 ;
      RECT 56.760 76.410 57.260 76.910 ;
      RECT 67.840 76.410 68.340 76.910 ;
      RECT 78.920 76.410 79.420 76.910 ;
      RECT 90.000 76.410 90.500 76.910 ;
    LAYER met4 ;
      RECT 7.390 4.270 16.990 13.870 ;
      RECT 18.470 4.270 28.070 13.870 ;
      RECT 29.550 4.270 39.150 13.870 ;
      RECT 40.630 4.270 50.230 13.870 ;
      RECT 51.710 4.270 61.310 13.870 ;
      RECT 62.790 4.270 72.390 13.870 ;
      RECT 73.870 4.270 83.470 13.870 ;
      RECT 84.950 4.270 94.550 13.870 ;
      RECT 12.440 13.870 12.940 15.710 ;
      RECT 23.520 13.870 24.020 15.710 ;
      RECT 34.600 13.870 35.100 15.710 ;
      RECT 45.680 13.870 46.180 15.710 ;
      RECT 56.760 13.870 57.260 15.710 ;
      RECT 67.840 13.870 68.340 15.710 ;
      RECT 78.920 13.870 79.420 15.710 ;
      RECT 90.000 13.870 90.500 15.710 ;
      RECT 7.390 19.570 16.990 29.170 ;
      RECT 18.470 19.570 28.070 29.170 ;
      RECT 29.550 19.570 39.150 29.170 ;
      RECT 40.630 19.570 50.230 29.170 ;
      RECT 51.710 19.570 61.310 29.170 ;
      RECT 62.790 19.570 72.390 29.170 ;
      RECT 73.870 19.570 83.470 29.170 ;
      RECT 84.950 19.570 94.550 29.170 ;
      RECT 12.440 29.170 12.940 31.010 ;
      RECT 23.520 29.170 24.020 32.690 ;
      RECT 34.600 29.170 35.100 31.430 ;
      RECT 45.680 29.170 46.180 33.110 ;
      RECT 56.760 29.170 57.260 31.850 ;
      RECT 67.840 29.170 68.340 32.690 ;
      RECT 78.920 29.170 79.420 33.110 ;
      RECT 90.000 29.170 90.500 31.010 ;
      RECT 7.390 34.870 16.990 44.470 ;
      RECT 18.470 34.870 28.070 44.470 ;
      RECT 29.550 34.870 39.150 44.470 ;
      RECT 40.630 34.870 50.230 44.470 ;
      RECT 51.710 34.870 61.310 44.470 ;
      RECT 62.790 34.870 72.390 44.470 ;
      RECT 73.870 34.870 83.470 44.470 ;
      RECT 84.950 34.870 94.550 44.470 ;
      RECT 12.440 44.470 12.940 46.310 ;
      RECT 23.520 44.470 24.020 46.730 ;
      RECT 34.600 44.470 35.100 47.990 ;
      RECT 45.680 44.470 46.180 48.410 ;
      RECT 56.760 44.470 57.260 47.990 ;
      RECT 67.840 44.470 68.340 48.410 ;
      RECT 78.920 44.470 79.420 47.150 ;
      RECT 90.000 44.470 90.500 46.310 ;
      RECT 7.390 50.170 16.990 59.770 ;
      RECT 18.470 50.170 28.070 59.770 ;
      RECT 29.550 50.170 39.150 59.770 ;
      RECT 40.630 50.170 50.230 59.770 ;
      RECT 51.710 50.170 61.310 59.770 ;
      RECT 62.790 50.170 72.390 59.770 ;
      RECT 73.870 50.170 83.470 59.770 ;
      RECT 84.950 50.170 94.550 59.770 ;
      RECT 12.440 59.770 12.940 61.610 ;
      RECT 23.520 59.770 24.020 63.290 ;
      RECT 34.600 59.770 35.100 63.710 ;
      RECT 45.680 59.770 46.180 62.030 ;
      RECT 56.760 59.770 57.260 63.290 ;
      RECT 67.840 59.770 68.340 62.450 ;
      RECT 78.920 59.770 79.420 63.710 ;
      RECT 90.000 59.770 90.500 61.610 ;
      RECT 7.390 65.470 16.990 75.070 ;
      RECT 18.470 65.470 28.070 75.070 ;
      RECT 29.550 65.470 39.150 75.070 ;
      RECT 40.630 65.470 50.230 75.070 ;
      RECT 51.710 65.470 61.310 75.070 ;
      RECT 62.790 65.470 72.390 75.070 ;
      RECT 73.870 65.470 83.470 75.070 ;
      RECT 84.950 65.470 94.550 75.070 ;
      RECT 12.440 75.070 12.940 76.910 ;
      RECT 23.520 75.070 24.020 76.910 ;
      RECT 34.600 75.070 35.100 76.910 ;
      RECT 45.680 75.070 46.180 76.910 ;
      RECT 56.760 75.070 57.260 76.910 ;
      RECT 67.840 75.070 68.340 76.910 ;
      RECT 78.920 75.070 79.420 76.910 ;
      RECT 90.000 75.070 90.500 76.910 ;
  END
END mim_c1c2

END LIBRARY
