# mirror_pfet_none, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_pfet_none
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_pfet_none 0 0 ;
  SIZE 15.730 BY 11.730 ;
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
      RECT 2.565 5.660 14.615 6.070 ;
      RECT 3.165 7.310 4.775 7.480 ;
      RECT 6.245 7.310 7.855 7.480 ;
      RECT 9.325 7.310 10.935 7.480 ;
      RECT 12.405 7.310 14.015 7.480 ;
      RECT 2.605 7.725 2.775 8.735 ;
      RECT 3.885 7.725 4.055 8.735 ;
      RECT 5.165 7.725 5.335 8.735 ;
      RECT 5.685 7.725 5.855 8.735 ;
      RECT 6.965 7.725 7.135 8.735 ;
      RECT 8.245 7.725 8.415 8.735 ;
      RECT 8.765 7.725 8.935 8.735 ;
      RECT 10.045 7.725 10.215 8.735 ;
      RECT 11.325 7.725 11.495 8.735 ;
      RECT 11.845 7.725 12.015 8.735 ;
      RECT 13.125 7.725 13.295 8.735 ;
      RECT 14.405 7.725 14.575 8.735 ;
      RECT 0.180 11.140 15.550 11.550 ;
    LAYER met1 ;
      RECT 0.180 0.180 15.550 0.590 ;
      RECT 0.180 0.590 0.590 11.140 ;
      RECT 15.140 0.590 15.550 11.550 ;
      RECT 3.840 0.990 4.100 2.060 ;
      RECT 13.080 0.990 13.340 2.060 ;
      RECT 1.860 1.410 2.120 10.320 ;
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
      RECT 1.440 4.360 1.700 9.900 ;
      RECT 1.020 5.200 1.280 10.740 ;
      RECT 2.565 5.660 15.140 6.070 ;
      RECT 3.840 6.210 4.100 7.280 ;
      RECT 13.080 6.210 13.340 7.280 ;
      RECT 6.920 6.630 7.180 7.280 ;
      RECT 10.000 6.630 10.260 7.280 ;
      RECT 3.185 7.280 4.755 7.510 ;
      RECT 6.265 7.280 7.835 7.510 ;
      RECT 9.345 7.280 10.915 7.510 ;
      RECT 12.425 7.280 13.995 7.510 ;
      RECT 2.560 7.725 2.820 9.480 ;
      RECT 3.840 7.725 4.100 9.480 ;
      RECT 5.120 7.725 5.380 9.480 ;
      RECT 5.640 7.725 5.900 9.900 ;
      RECT 6.920 7.725 7.180 10.320 ;
      RECT 8.200 7.725 8.460 9.900 ;
      RECT 8.720 7.725 8.980 9.900 ;
      RECT 10.000 7.725 10.260 10.740 ;
      RECT 11.280 7.725 11.540 9.900 ;
      RECT 11.800 7.725 12.060 9.480 ;
      RECT 13.080 7.725 13.340 9.480 ;
      RECT 14.360 7.725 14.620 9.480 ;
      RECT 0.180 11.140 15.140 11.550 ;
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
      RECT 0.185 6.230 14.615 6.510 ;
      RECT 1.790 6.650 14.615 6.930 ;
      RECT 0.185 9.180 14.615 9.460 ;
      RECT 14.615 9.190 14.650 9.450 ;
      RECT 1.370 9.600 14.615 9.880 ;
      RECT 1.790 10.020 14.615 10.300 ;
      RECT 0.950 10.440 14.615 10.720 ;
  END
END mirror_pfet_none

END LIBRARY
