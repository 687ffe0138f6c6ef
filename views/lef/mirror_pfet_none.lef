# mirror_pfet_none, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_pfet_none
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_pfet_none 0 0 ;
  SIZE 15.730 BY 12.100 ;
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
        RECT 3.490 5.220 3.990 5.500 ;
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
      LAYER met3 ;
        RECT 7.615 0.050 8.115 0.550 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 15.550 0.590 ;
      RECT 3.165 2.090 4.775 2.260 ;
      RECT 6.245 2.090 7.855 2.260 ;
      RECT 9.325 2.090 10.935 2.260 ;
      RECT 12.405 2.090 14.015 2.260 ;
      RECT 2.605 2.505 2.775 3.515 ;
      RECT 3.885 2.505 4.055 3.515 ;
      RECT 5.165 2.505 5.335 3.515 ;
      RECT 5.685 2.505 5.855 3.515 ;
      RECT 6.965 2.505 7.135 3.515 ;
      RECT 8.245 2.505 8.415 3.515 ;
      RECT 8.765 2.505 8.935 3.515 ;
      RECT 10.045 2.505 10.215 3.515 ;
      RECT 11.325 2.505 11.495 3.515 ;
      RECT 11.845 2.505 12.015 3.515 ;
      RECT 13.125 2.505 13.295 3.515 ;
      RECT 14.405 2.505 14.575 3.515 ;
      RECT 2.565 5.840 14.615 6.250 ;
      RECT 3.165 7.680 4.775 7.850 ;
      RECT 6.245 7.680 7.855 7.850 ;
      RECT 9.325 7.680 10.935 7.850 ;
      RECT 12.405 7.680 14.015 7.850 ;
      RECT 2.605 8.095 2.775 9.105 ;
      RECT 3.885 8.095 4.055 9.105 ;
      RECT 5.165 8.095 5.335 9.105 ;
      RECT 5.685 8.095 5.855 9.105 ;
      RECT 6.965 8.095 7.135 9.105 ;
      RECT 8.245 8.095 8.415 9.105 ;
      RECT 8.765 8.095 8.935 9.105 ;
      RECT 10.045 8.095 10.215 9.105 ;
      RECT 11.325 8.095 11.495 9.105 ;
      RECT 11.845 8.095 12.015 9.105 ;
      RECT 13.125 8.095 13.295 9.105 ;
      RECT 14.405 8.095 14.575 9.105 ;
      RECT 0.180 11.510 15.550 11.920 ;
    LAYER met1 ;
      RECT 0.180 0.180 15.550 0.590 ;
      RECT 0.180 0.590 0.590 11.510 ;
      RECT 15.140 0.590 15.550 11.920 ;
      RECT 3.840 0.990 4.100 2.060 ;
      RECT 13.080 0.990 13.340 2.060 ;
      RECT 1.860 1.410 2.120 10.690 ;
      RECT 6.920 1.410 7.180 2.060 ;
      RECT 10.000 1.410 10.260 2.060 ;
      RECT 3.185 2.060 4.755 2.290 ;
      RECT 6.265 2.060 7.835 2.290 ;
      RECT 9.345 2.060 10.915 2.290 ;
      RECT 12.425 2.060 13.995 2.290 ;
      RECT 2.560 2.505 2.820 4.260 ;
      RECT 3.840 2.505 4.100 4.260 ;
      RECT 5.120 2.505 5.380 4.260 ;
      RECT 5.640 2.505 5.900 4.680 ;
      RECT 6.920 2.505 7.180 5.100 ;
      RECT 8.200 2.505 8.460 4.680 ;
      RECT 8.720 2.505 8.980 4.680 ;
      RECT 10.000 2.505 10.260 5.520 ;
      RECT 11.280 2.505 11.540 4.680 ;
      RECT 11.800 2.505 12.060 4.260 ;
      RECT 13.080 2.505 13.340 4.260 ;
      RECT 14.360 2.505 14.620 4.260 ;
      RECT 1.440 4.360 1.700 10.270 ;
      RECT 1.020 5.200 1.280 11.110 ;
      RECT 2.565 5.840 15.140 6.250 ;
      RECT 3.840 6.580 4.100 7.650 ;
      RECT 13.080 6.580 13.340 7.650 ;
      RECT 6.920 7.000 7.180 7.650 ;
      RECT 10.000 7.000 10.260 7.650 ;
      RECT 3.185 7.650 4.755 7.880 ;
      RECT 6.265 7.650 7.835 7.880 ;
      RECT 9.345 7.650 10.915 7.880 ;
      RECT 12.425 7.650 13.995 7.880 ;
      RECT 2.560 8.095 2.820 9.850 ;
      RECT 3.840 8.095 4.100 9.850 ;
      RECT 5.120 8.095 5.380 9.850 ;
      RECT 5.640 8.095 5.900 10.270 ;
      RECT 6.920 8.095 7.180 10.690 ;
      RECT 8.200 8.095 8.460 10.270 ;
      RECT 8.720 8.095 8.980 10.270 ;
      RECT 10.000 8.095 10.260 11.110 ;
      RECT 11.280 8.095 11.540 10.270 ;
      RECT 11.800 8.095 12.060 9.850 ;
      RECT 13.080 8.095 13.340 9.850 ;
      RECT 14.360 8.095 14.620 9.850 ;
      RECT 0.180 11.510 15.140 11.920 ;
    LAYER met2 ;
      RECT 7.615 0.245 8.115 0.525 ;
      RECT 0.185 1.010 14.615 1.290 ;
      RECT 1.790 1.430 2.590 1.710 ;
      RECT 3.090 1.430 14.615 1.710 ;
      RECT 0.185 3.960 14.615 4.240 ;
      RECT 14.615 3.970 14.650 4.230 ;
      RECT 1.370 4.380 4.390 4.660 ;
      RECT 4.890 4.380 14.615 4.660 ;
      RECT 1.790 4.800 14.615 5.080 ;
      RECT 0.950 5.220 3.490 5.500 ;
      RECT 3.990 5.220 14.615 5.500 ;
      RECT 0.185 6.600 14.615 6.880 ;
      RECT 1.790 7.020 14.615 7.300 ;
      RECT 0.185 9.550 14.615 9.830 ;
      RECT 14.615 9.560 14.650 9.820 ;
      RECT 1.370 9.970 14.615 10.250 ;
      RECT 1.790 10.390 14.615 10.670 ;
      RECT 0.950 10.810 14.615 11.090 ;
  END
END mirror_pfet_none

END LIBRARY
