# mirror_pfet_1124, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_pfet_1124
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_pfet_1124 0 0 ;
  SIZE 23.150 BY 14.410 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.850 1.320 4.350 1.820 ;
    END
  END G
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 4.565 5.690 5.745 6.870 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.805 6.560 6.305 6.840 ;
    END
  END D2
  PIN D3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.705 5.720 7.205 6.000 ;
    END
  END D3
  PIN D4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.605 5.300 8.105 5.580 ;
    END
  END D4
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.505 4.880 9.005 5.160 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 11.375 0.235 11.775 0.535 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 22.970 0.590 ;
      RECT 0.180 0.590 0.590 13.820 ;
      RECT 22.560 0.590 22.970 14.230 ;
      RECT 4.425 2.090 6.035 2.260 ;
      RECT 7.505 2.090 9.115 2.260 ;
      RECT 10.585 2.090 12.195 2.260 ;
      RECT 13.665 2.090 15.275 2.260 ;
      RECT 16.745 2.090 18.355 2.260 ;
      RECT 19.825 2.090 21.435 2.260 ;
      RECT 3.865 2.585 4.035 3.935 ;
      RECT 5.145 2.585 5.315 3.935 ;
      RECT 6.425 2.585 6.595 3.935 ;
      RECT 6.945 2.585 7.115 3.935 ;
      RECT 8.225 2.585 8.395 3.935 ;
      RECT 9.505 2.585 9.675 3.935 ;
      RECT 10.025 2.585 10.195 3.935 ;
      RECT 11.305 2.585 11.475 3.935 ;
      RECT 12.585 2.585 12.755 3.935 ;
      RECT 13.105 2.585 13.275 3.935 ;
      RECT 14.385 2.585 14.555 3.935 ;
      RECT 15.665 2.585 15.835 3.935 ;
      RECT 16.185 2.585 16.355 3.935 ;
      RECT 17.465 2.585 17.635 3.935 ;
      RECT 18.745 2.585 18.915 3.935 ;
      RECT 19.265 2.585 19.435 3.935 ;
      RECT 20.545 2.585 20.715 3.935 ;
      RECT 21.825 2.585 21.995 3.935 ;
      RECT 3.825 7.000 22.035 7.410 ;
      RECT 4.425 8.650 6.035 8.820 ;
      RECT 7.505 8.650 9.115 8.820 ;
      RECT 10.585 8.650 12.195 8.820 ;
      RECT 13.665 8.650 15.275 8.820 ;
      RECT 16.745 8.650 18.355 8.820 ;
      RECT 19.825 8.650 21.435 8.820 ;
      RECT 3.865 9.145 4.035 10.495 ;
      RECT 5.145 9.145 5.315 10.495 ;
      RECT 6.425 9.145 6.595 10.495 ;
      RECT 6.945 9.145 7.115 10.495 ;
      RECT 8.225 9.145 8.395 10.495 ;
      RECT 9.505 9.145 9.675 10.495 ;
      RECT 10.025 9.145 10.195 10.495 ;
      RECT 11.305 9.145 11.475 10.495 ;
      RECT 12.585 9.145 12.755 10.495 ;
      RECT 13.105 9.145 13.275 10.495 ;
      RECT 14.385 9.145 14.555 10.495 ;
      RECT 15.665 9.145 15.835 10.495 ;
      RECT 16.185 9.145 16.355 10.495 ;
      RECT 17.465 9.145 17.635 10.495 ;
      RECT 18.745 9.145 18.915 10.495 ;
      RECT 19.265 9.145 19.435 10.495 ;
      RECT 20.545 9.145 20.715 10.495 ;
      RECT 21.825 9.145 21.995 10.495 ;
      RECT 0.180 13.820 22.560 14.230 ;
    LAYER met1 ;
      RECT 0.180 0.180 22.970 0.235 ;
      RECT 0.180 0.235 11.375 0.535 ;
      RECT 11.775 0.235 22.970 0.535 ;
      RECT 0.180 0.535 22.970 0.590 ;
      RECT 0.180 0.590 0.590 13.820 ;
      RECT 22.560 0.590 22.970 14.230 ;
      RECT 5.100 0.990 5.360 2.060 ;
      RECT 20.500 0.990 20.760 2.060 ;
      RECT 3.120 1.410 3.380 8.290 ;
      RECT 8.180 1.410 8.440 2.060 ;
      RECT 11.260 1.410 11.520 2.060 ;
      RECT 14.340 1.410 14.600 2.060 ;
      RECT 17.420 1.410 17.680 2.060 ;
      RECT 4.445 2.060 6.015 2.290 ;
      RECT 7.525 2.060 9.095 2.290 ;
      RECT 10.605 2.060 12.175 2.290 ;
      RECT 13.685 2.060 15.255 2.290 ;
      RECT 16.765 2.060 18.335 2.290 ;
      RECT 19.845 2.060 21.415 2.290 ;
      RECT 3.820 2.575 4.080 4.760 ;
      RECT 5.100 2.575 5.360 4.760 ;
      RECT 6.380 2.575 6.640 4.760 ;
      RECT 6.900 2.575 7.160 5.180 ;
      RECT 8.180 2.575 8.440 5.600 ;
      RECT 9.460 2.575 9.720 5.180 ;
      RECT 9.980 2.575 10.240 5.180 ;
      RECT 11.260 2.575 11.520 6.020 ;
      RECT 12.540 2.575 12.800 5.180 ;
      RECT 13.060 2.575 13.320 5.180 ;
      RECT 14.340 2.575 14.600 5.600 ;
      RECT 15.620 2.575 15.880 5.180 ;
      RECT 16.140 2.575 16.400 5.180 ;
      RECT 17.420 2.575 17.680 6.440 ;
      RECT 18.700 2.575 18.960 5.180 ;
      RECT 19.220 2.575 19.480 4.760 ;
      RECT 20.500 2.575 20.760 4.760 ;
      RECT 21.780 2.575 22.040 4.760 ;
      RECT 2.700 4.860 2.960 11.740 ;
      RECT 2.280 5.280 2.540 12.160 ;
      RECT 1.860 5.700 2.120 12.580 ;
      RECT 1.440 6.120 1.700 13.000 ;
      RECT 1.020 6.540 1.280 13.420 ;
      RECT 3.825 7.000 22.560 7.410 ;
      RECT 5.100 7.550 5.360 8.620 ;
      RECT 20.500 7.550 20.760 8.620 ;
      RECT 8.180 7.970 8.440 8.620 ;
      RECT 11.260 7.970 11.520 8.620 ;
      RECT 14.340 7.970 14.600 8.620 ;
      RECT 17.420 7.970 17.680 8.620 ;
      RECT 4.445 8.620 6.015 8.850 ;
      RECT 7.525 8.620 9.095 8.850 ;
      RECT 10.605 8.620 12.175 8.850 ;
      RECT 13.685 8.620 15.255 8.850 ;
      RECT 16.765 8.620 18.335 8.850 ;
      RECT 19.845 8.620 21.415 8.850 ;
      RECT 3.820 9.135 4.080 11.320 ;
      RECT 5.100 9.135 5.360 11.320 ;
      RECT 6.380 9.135 6.640 11.320 ;
      RECT 6.900 9.135 7.160 11.740 ;
      RECT 8.180 9.135 8.440 13.420 ;
      RECT 9.460 9.135 9.720 11.740 ;
      RECT 9.980 9.135 10.240 11.740 ;
      RECT 11.260 9.135 11.520 12.160 ;
      RECT 12.540 9.135 12.800 11.740 ;
      RECT 13.060 9.135 13.320 11.740 ;
      RECT 14.340 9.135 14.600 12.580 ;
      RECT 15.620 9.135 15.880 11.740 ;
      RECT 16.140 9.135 16.400 11.740 ;
      RECT 17.420 9.135 17.680 12.160 ;
      RECT 18.700 9.135 18.960 11.740 ;
      RECT 19.220 9.135 19.480 11.320 ;
      RECT 20.500 9.135 20.760 11.320 ;
      RECT 21.780 9.135 22.040 11.320 ;
      RECT 0.180 13.820 22.560 14.230 ;
    LAYER met2 ;
      RECT 0.185 1.010 22.035 1.290 ;
      RECT 3.050 1.430 22.035 1.710 ;
      RECT 0.185 4.460 22.035 4.740 ;
      RECT 22.035 4.470 22.070 4.730 ;
      RECT 2.630 4.880 8.505 5.160 ;
      RECT 9.005 4.880 22.035 5.160 ;
      RECT 2.210 5.300 7.605 5.580 ;
      RECT 8.105 5.300 22.035 5.580 ;
      RECT 1.790 5.720 6.705 6.000 ;
      RECT 7.205 5.720 22.035 6.000 ;
      RECT 1.370 6.140 22.035 6.420 ;
      RECT 0.950 6.560 5.805 6.840 ;
      RECT 6.305 6.560 22.035 6.840 ;
      RECT 0.185 7.570 22.035 7.850 ;
      RECT 3.050 7.990 22.035 8.270 ;
      RECT 0.185 11.020 22.035 11.300 ;
      RECT 22.035 11.030 22.070 11.290 ;
      RECT 2.630 11.440 22.035 11.720 ;
      RECT 2.210 11.860 22.035 12.140 ;
      RECT 1.790 12.280 22.035 12.560 ;
      RECT 1.370 12.700 22.035 12.980 ;
      RECT 0.950 13.120 22.035 13.400 ;
    LAYER met3 ;
      RECT 4.905 6.030 5.405 6.530 ;
  END
END mirror_pfet_1124

END LIBRARY
