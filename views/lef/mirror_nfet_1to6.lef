# mirror_nfet_1to6, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_nfet_1to6
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_nfet_1to6 0 0 ;
  SIZE 30.090 BY 7.400 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.695 1.375 2.195 1.655 ;
    END
  END G
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.595 5.745 3.095 6.025 ;
    END
  END D2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.495 5.325 3.995 5.605 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 14.845 0.180 15.245 0.480 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 29.965 0.535 ;
      RECT 0.125 0.535 0.535 6.865 ;
      RECT 29.555 0.535 29.965 7.275 ;
      RECT 2.180 2.035 3.790 2.205 ;
      RECT 5.260 2.035 6.870 2.205 ;
      RECT 8.340 2.035 9.950 2.205 ;
      RECT 11.420 2.035 13.030 2.205 ;
      RECT 14.500 2.035 16.110 2.205 ;
      RECT 17.580 2.035 19.190 2.205 ;
      RECT 20.660 2.035 22.270 2.205 ;
      RECT 23.740 2.035 25.350 2.205 ;
      RECT 26.820 2.035 28.430 2.205 ;
      RECT 1.620 2.440 1.790 4.470 ;
      RECT 2.900 2.440 3.070 4.470 ;
      RECT 4.180 2.440 4.350 4.470 ;
      RECT 4.700 2.440 4.870 4.470 ;
      RECT 5.980 2.440 6.150 4.470 ;
      RECT 7.260 2.440 7.430 4.470 ;
      RECT 7.780 2.440 7.950 4.470 ;
      RECT 9.060 2.440 9.230 4.470 ;
      RECT 10.340 2.440 10.510 4.470 ;
      RECT 10.860 2.440 11.030 4.470 ;
      RECT 12.140 2.440 12.310 4.470 ;
      RECT 13.420 2.440 13.590 4.470 ;
      RECT 13.940 2.440 14.110 4.470 ;
      RECT 15.220 2.440 15.390 4.470 ;
      RECT 16.500 2.440 16.670 4.470 ;
      RECT 17.020 2.440 17.190 4.470 ;
      RECT 18.300 2.440 18.470 4.470 ;
      RECT 19.580 2.440 19.750 4.470 ;
      RECT 20.100 2.440 20.270 4.470 ;
      RECT 21.380 2.440 21.550 4.470 ;
      RECT 22.660 2.440 22.830 4.470 ;
      RECT 23.180 2.440 23.350 4.470 ;
      RECT 24.460 2.440 24.630 4.470 ;
      RECT 25.740 2.440 25.910 4.470 ;
      RECT 26.260 2.440 26.430 4.470 ;
      RECT 27.540 2.440 27.710 4.470 ;
      RECT 28.820 2.440 28.990 4.470 ;
      RECT 0.125 6.865 29.555 7.275 ;
    LAYER met1 ;
      RECT 0.125 0.125 29.965 0.180 ;
      RECT 0.125 0.180 14.845 0.480 ;
      RECT 15.245 0.180 29.965 0.480 ;
      RECT 0.125 0.480 29.965 0.535 ;
      RECT 0.125 0.535 0.535 6.865 ;
      RECT 29.555 0.535 29.965 7.275 ;
      RECT 2.855 0.935 3.115 2.005 ;
      RECT 27.495 0.935 27.755 2.005 ;
      RECT 0.965 1.355 1.225 6.465 ;
      RECT 5.935 1.355 6.195 2.005 ;
      RECT 9.015 1.355 9.275 2.005 ;
      RECT 12.095 1.355 12.355 2.005 ;
      RECT 15.175 1.355 15.435 2.005 ;
      RECT 18.255 1.355 18.515 2.005 ;
      RECT 21.335 1.355 21.595 2.005 ;
      RECT 24.415 1.355 24.675 2.005 ;
      RECT 2.200 2.005 3.770 2.235 ;
      RECT 5.280 2.005 6.850 2.235 ;
      RECT 8.360 2.005 9.930 2.235 ;
      RECT 11.440 2.005 13.010 2.235 ;
      RECT 14.520 2.005 16.090 2.235 ;
      RECT 17.600 2.005 19.170 2.235 ;
      RECT 20.680 2.005 22.250 2.235 ;
      RECT 23.760 2.005 25.330 2.235 ;
      RECT 26.840 2.005 28.410 2.235 ;
      RECT 1.575 2.410 1.835 5.205 ;
      RECT 2.855 2.410 3.115 5.205 ;
      RECT 4.135 2.410 4.395 5.205 ;
      RECT 4.655 2.410 4.915 5.625 ;
      RECT 5.935 2.410 6.195 6.045 ;
      RECT 7.215 2.410 7.475 5.625 ;
      RECT 7.735 2.410 7.995 5.625 ;
      RECT 9.015 2.410 9.275 6.045 ;
      RECT 10.295 2.410 10.555 5.625 ;
      RECT 10.815 2.410 11.075 5.625 ;
      RECT 12.095 2.410 12.355 6.045 ;
      RECT 13.375 2.410 13.635 5.625 ;
      RECT 13.895 2.410 14.155 5.625 ;
      RECT 15.175 2.410 15.435 6.465 ;
      RECT 16.455 2.410 16.715 5.625 ;
      RECT 16.975 2.410 17.235 5.625 ;
      RECT 18.255 2.410 18.515 6.045 ;
      RECT 19.535 2.410 19.795 5.625 ;
      RECT 20.055 2.410 20.315 5.625 ;
      RECT 21.335 2.410 21.595 6.045 ;
      RECT 22.615 2.410 22.875 5.625 ;
      RECT 23.135 2.410 23.395 5.625 ;
      RECT 24.415 2.410 24.675 6.045 ;
      RECT 25.695 2.410 25.955 5.625 ;
      RECT 26.215 2.410 26.475 5.205 ;
      RECT 27.495 2.410 27.755 5.205 ;
      RECT 28.775 2.410 29.035 5.205 ;
      RECT 0.125 6.865 29.555 7.275 ;
    LAYER met2 ;
      RECT 0.130 0.955 29.030 1.235 ;
      RECT 0.895 1.375 1.695 1.655 ;
      RECT 2.195 1.375 29.030 1.655 ;
      RECT 0.130 4.905 29.030 5.185 ;
      RECT 29.030 4.915 29.065 5.175 ;
      RECT 1.580 5.325 3.495 5.605 ;
      RECT 3.995 5.325 29.030 5.605 ;
      RECT 1.580 5.745 2.595 6.025 ;
      RECT 3.095 5.745 29.030 6.025 ;
      RECT 0.895 6.165 29.030 6.445 ;
  END
END mirror_nfet_1to6

END LIBRARY
