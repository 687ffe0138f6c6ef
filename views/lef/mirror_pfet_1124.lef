# mirror_pfet_1124, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_pfet_1124
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_pfet_1124 0 0 ;
  SIZE 22.310 BY 13.940 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.010 1.320 3.510 1.820 ;
    END
  END G
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 3.725 5.690 4.905 6.870 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.965 11.810 5.465 12.090 ;
    END
  END D2
  PIN D3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.865 5.720 6.365 6.000 ;
    END
  END D3
  PIN D4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.765 5.300 7.265 5.580 ;
    END
  END D4
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.665 4.880 8.165 5.160 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 10.955 0.235 11.355 0.535 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 22.130 0.590 ;
      RECT 0.180 0.590 0.590 13.350 ;
      RECT 21.720 0.590 22.130 13.760 ;
      RECT 3.585 2.090 5.195 2.260 ;
      RECT 6.665 2.090 8.275 2.260 ;
      RECT 9.745 2.090 11.355 2.260 ;
      RECT 12.825 2.090 14.435 2.260 ;
      RECT 15.905 2.090 17.515 2.260 ;
      RECT 18.985 2.090 20.595 2.260 ;
      RECT 3.025 2.585 3.195 3.935 ;
      RECT 4.305 2.585 4.475 3.935 ;
      RECT 5.585 2.585 5.755 3.935 ;
      RECT 6.105 2.585 6.275 3.935 ;
      RECT 7.385 2.585 7.555 3.935 ;
      RECT 8.665 2.585 8.835 3.935 ;
      RECT 9.185 2.585 9.355 3.935 ;
      RECT 10.465 2.585 10.635 3.935 ;
      RECT 11.745 2.585 11.915 3.935 ;
      RECT 12.265 2.585 12.435 3.935 ;
      RECT 13.545 2.585 13.715 3.935 ;
      RECT 14.825 2.585 14.995 3.935 ;
      RECT 15.345 2.585 15.515 3.935 ;
      RECT 16.625 2.585 16.795 3.935 ;
      RECT 17.905 2.585 18.075 3.935 ;
      RECT 18.425 2.585 18.595 3.935 ;
      RECT 19.705 2.585 19.875 3.935 ;
      RECT 20.985 2.585 21.155 3.935 ;
      RECT 2.985 6.760 21.195 7.170 ;
      RECT 3.585 8.600 5.195 8.770 ;
      RECT 6.665 8.600 8.275 8.770 ;
      RECT 9.745 8.600 11.355 8.770 ;
      RECT 12.825 8.600 14.435 8.770 ;
      RECT 15.905 8.600 17.515 8.770 ;
      RECT 18.985 8.600 20.595 8.770 ;
      RECT 3.025 9.095 3.195 10.445 ;
      RECT 4.305 9.095 4.475 10.445 ;
      RECT 5.585 9.095 5.755 10.445 ;
      RECT 6.105 9.095 6.275 10.445 ;
      RECT 7.385 9.095 7.555 10.445 ;
      RECT 8.665 9.095 8.835 10.445 ;
      RECT 9.185 9.095 9.355 10.445 ;
      RECT 10.465 9.095 10.635 10.445 ;
      RECT 11.745 9.095 11.915 10.445 ;
      RECT 12.265 9.095 12.435 10.445 ;
      RECT 13.545 9.095 13.715 10.445 ;
      RECT 14.825 9.095 14.995 10.445 ;
      RECT 15.345 9.095 15.515 10.445 ;
      RECT 16.625 9.095 16.795 10.445 ;
      RECT 17.905 9.095 18.075 10.445 ;
      RECT 18.425 9.095 18.595 10.445 ;
      RECT 19.705 9.095 19.875 10.445 ;
      RECT 20.985 9.095 21.155 10.445 ;
      RECT 0.180 13.350 21.720 13.760 ;
    LAYER met1 ;
      RECT 0.180 0.180 22.130 0.235 ;
      RECT 0.180 0.235 10.955 0.535 ;
      RECT 11.355 0.235 22.130 0.535 ;
      RECT 0.180 0.535 22.130 0.590 ;
      RECT 0.180 0.590 0.590 13.350 ;
      RECT 21.720 0.590 22.130 13.760 ;
      RECT 4.260 0.990 4.520 2.060 ;
      RECT 19.660 0.990 19.920 2.060 ;
      RECT 2.280 1.410 2.540 8.240 ;
      RECT 7.340 1.410 7.600 2.060 ;
      RECT 10.420 1.410 10.680 2.060 ;
      RECT 13.500 1.410 13.760 2.060 ;
      RECT 16.580 1.410 16.840 2.060 ;
      RECT 3.605 2.060 5.175 2.290 ;
      RECT 6.685 2.060 8.255 2.290 ;
      RECT 9.765 2.060 11.335 2.290 ;
      RECT 12.845 2.060 14.415 2.290 ;
      RECT 15.925 2.060 17.495 2.290 ;
      RECT 19.005 2.060 20.575 2.290 ;
      RECT 2.980 2.575 3.240 4.760 ;
      RECT 4.260 2.575 4.520 4.760 ;
      RECT 5.540 2.575 5.800 4.760 ;
      RECT 6.060 2.575 6.320 5.180 ;
      RECT 7.340 2.575 7.600 5.600 ;
      RECT 8.620 2.575 8.880 5.180 ;
      RECT 9.140 2.575 9.400 5.180 ;
      RECT 10.420 2.575 10.680 6.020 ;
      RECT 11.700 2.575 11.960 5.180 ;
      RECT 12.220 2.575 12.480 5.180 ;
      RECT 13.500 2.575 13.760 5.600 ;
      RECT 14.780 2.575 15.040 5.180 ;
      RECT 15.300 2.575 15.560 5.180 ;
      RECT 16.580 2.575 16.840 6.440 ;
      RECT 17.860 2.575 18.120 5.180 ;
      RECT 18.380 2.575 18.640 4.760 ;
      RECT 19.660 2.575 19.920 4.760 ;
      RECT 20.940 2.575 21.200 4.760 ;
      RECT 1.860 4.860 2.120 11.690 ;
      RECT 1.440 5.280 1.700 12.530 ;
      RECT 1.020 5.700 1.280 12.950 ;
      RECT 2.985 6.760 21.720 7.170 ;
      RECT 4.260 7.500 4.520 8.570 ;
      RECT 19.660 7.500 19.920 8.570 ;
      RECT 7.340 7.920 7.600 8.570 ;
      RECT 10.420 7.920 10.680 8.570 ;
      RECT 13.500 7.920 13.760 8.570 ;
      RECT 16.580 7.920 16.840 8.570 ;
      RECT 3.605 8.570 5.175 8.800 ;
      RECT 6.685 8.570 8.255 8.800 ;
      RECT 9.765 8.570 11.335 8.800 ;
      RECT 12.845 8.570 14.415 8.800 ;
      RECT 15.925 8.570 17.495 8.800 ;
      RECT 19.005 8.570 20.575 8.800 ;
      RECT 2.980 9.085 3.240 11.270 ;
      RECT 4.260 9.085 4.520 11.270 ;
      RECT 5.540 9.085 5.800 11.270 ;
      RECT 6.060 9.085 6.320 11.690 ;
      RECT 7.340 9.085 7.600 12.110 ;
      RECT 8.620 9.085 8.880 11.690 ;
      RECT 9.140 9.085 9.400 11.690 ;
      RECT 10.420 9.085 10.680 12.530 ;
      RECT 11.700 9.085 11.960 11.690 ;
      RECT 12.220 9.085 12.480 11.690 ;
      RECT 13.500 9.085 13.760 12.950 ;
      RECT 14.780 9.085 15.040 11.690 ;
      RECT 15.300 9.085 15.560 11.690 ;
      RECT 16.580 9.085 16.840 12.530 ;
      RECT 17.860 9.085 18.120 11.690 ;
      RECT 18.380 9.085 18.640 11.270 ;
      RECT 19.660 9.085 19.920 11.270 ;
      RECT 20.940 9.085 21.200 11.270 ;
      RECT 0.180 13.350 21.720 13.760 ;
    LAYER met2 ;
      RECT 0.185 1.010 21.195 1.290 ;
      RECT 2.210 1.430 21.195 1.710 ;
      RECT 0.185 4.460 21.195 4.740 ;
      RECT 21.195 4.470 21.230 4.730 ;
      RECT 1.790 4.880 7.665 5.160 ;
      RECT 8.165 4.880 21.195 5.160 ;
      RECT 1.370 5.300 6.765 5.580 ;
      RECT 7.265 5.300 21.195 5.580 ;
      RECT 0.950 5.720 5.865 6.000 ;
      RECT 6.365 5.720 21.195 6.000 ;
      RECT 2.985 6.140 21.195 6.420 ;
      RECT 0.185 7.520 21.195 7.800 ;
      RECT 2.210 7.940 21.195 8.220 ;
      RECT 0.185 10.970 21.195 11.250 ;
      RECT 21.195 10.980 21.230 11.240 ;
      RECT 1.790 11.390 21.195 11.670 ;
      RECT 2.985 11.810 4.965 12.090 ;
      RECT 5.465 11.810 21.195 12.090 ;
      RECT 1.370 12.230 21.195 12.510 ;
      RECT 0.950 12.650 21.195 12.930 ;
    LAYER met3 ;
      RECT 4.065 6.030 4.565 6.530 ;
  END
END mirror_pfet_1124

END LIBRARY
