# pair_nfet_interdigitated, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_nfet_interdigitated
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_nfet_interdigitated 0 0 ;
  SIZE 33.570 BY 4.000 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.635 1.440 16.135 1.720 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 17.435 2.280 17.935 2.560 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 14.735 0.980 15.235 1.260 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 18.335 2.740 18.835 3.020 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.535 1.860 17.035 2.140 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 16.585 0.180 16.985 0.480 ;
      LAYER met1 ;
        RECT 16.585 3.520 16.985 3.820 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 33.445 0.535 ;
      RECT 0.125 0.535 0.535 3.465 ;
      RECT 33.035 0.535 33.445 3.875 ;
      RECT 1.100 0.955 1.660 1.285 ;
      RECT 31.910 0.955 32.470 1.285 ;
      RECT 4.530 1.035 7.200 1.205 ;
      RECT 13.890 1.035 16.560 1.205 ;
      RECT 20.130 1.035 25.920 1.205 ;
      RECT 1.100 1.285 1.270 2.715 ;
      RECT 32.300 1.285 32.470 2.715 ;
      RECT 1.880 1.495 2.050 2.505 ;
      RECT 2.660 1.495 2.830 2.505 ;
      RECT 3.440 1.495 3.610 2.505 ;
      RECT 4.220 1.495 4.390 2.505 ;
      RECT 5.000 1.495 5.170 2.505 ;
      RECT 5.780 1.495 5.950 2.505 ;
      RECT 6.560 1.495 6.730 2.505 ;
      RECT 7.340 1.495 7.510 2.505 ;
      RECT 8.120 1.495 8.290 2.505 ;
      RECT 8.900 1.495 9.070 2.505 ;
      RECT 9.680 1.495 9.850 2.505 ;
      RECT 10.460 1.495 10.630 2.505 ;
      RECT 11.240 1.495 11.410 2.505 ;
      RECT 12.020 1.495 12.190 2.505 ;
      RECT 12.800 1.495 12.970 2.505 ;
      RECT 13.580 1.495 13.750 2.505 ;
      RECT 14.360 1.495 14.530 2.505 ;
      RECT 15.140 1.495 15.310 2.505 ;
      RECT 15.920 1.495 16.090 2.505 ;
      RECT 16.700 1.495 16.870 2.505 ;
      RECT 17.480 1.495 17.650 2.505 ;
      RECT 18.260 1.495 18.430 2.505 ;
      RECT 19.040 1.495 19.210 2.505 ;
      RECT 19.820 1.495 19.990 2.505 ;
      RECT 20.600 1.495 20.770 2.505 ;
      RECT 21.380 1.495 21.550 2.505 ;
      RECT 22.160 1.495 22.330 2.505 ;
      RECT 22.940 1.495 23.110 2.505 ;
      RECT 23.720 1.495 23.890 2.505 ;
      RECT 24.500 1.495 24.670 2.505 ;
      RECT 25.280 1.495 25.450 2.505 ;
      RECT 26.060 1.495 26.230 2.505 ;
      RECT 26.840 1.495 27.010 2.505 ;
      RECT 27.620 1.495 27.790 2.505 ;
      RECT 28.400 1.495 28.570 2.505 ;
      RECT 29.180 1.495 29.350 2.505 ;
      RECT 29.960 1.495 30.130 2.505 ;
      RECT 30.740 1.495 30.910 2.505 ;
      RECT 31.520 1.495 31.690 2.505 ;
      RECT 1.100 2.715 1.660 3.045 ;
      RECT 31.910 2.715 32.470 3.045 ;
      RECT 7.650 2.795 13.440 2.965 ;
      RECT 17.010 2.795 19.680 2.965 ;
      RECT 26.370 2.795 29.040 2.965 ;
      RECT 0.125 3.465 33.035 3.875 ;
    LAYER met1 ;
      RECT 0.125 0.125 33.445 0.180 ;
      RECT 0.125 0.180 16.585 0.480 ;
      RECT 16.985 0.180 33.445 0.480 ;
      RECT 0.125 0.480 33.445 0.535 ;
      RECT 0.125 0.535 0.535 3.465 ;
      RECT 33.035 0.535 33.445 3.520 ;
      RECT 4.550 0.960 7.180 1.280 ;
      RECT 13.910 0.960 16.540 1.280 ;
      RECT 20.150 0.960 25.900 1.280 ;
      RECT 1.055 1.420 1.315 2.580 ;
      RECT 1.835 1.420 2.095 2.580 ;
      RECT 2.615 1.420 2.875 2.580 ;
      RECT 3.395 1.420 3.655 2.580 ;
      RECT 4.175 1.420 4.435 2.580 ;
      RECT 4.955 1.420 5.215 2.580 ;
      RECT 5.735 1.420 5.995 2.580 ;
      RECT 6.515 1.420 6.775 2.580 ;
      RECT 7.295 1.420 7.555 2.580 ;
      RECT 8.075 1.420 8.335 2.580 ;
      RECT 8.855 1.420 9.115 2.580 ;
      RECT 9.635 1.420 9.895 2.580 ;
      RECT 10.415 1.420 10.675 2.580 ;
      RECT 11.195 1.420 11.455 2.580 ;
      RECT 11.975 1.420 12.235 2.580 ;
      RECT 12.755 1.420 13.015 2.580 ;
      RECT 13.535 1.420 13.795 2.580 ;
      RECT 14.315 1.420 14.575 2.580 ;
      RECT 15.095 1.420 15.355 2.580 ;
      RECT 15.875 1.420 16.135 2.580 ;
      RECT 16.655 1.420 16.915 2.580 ;
      RECT 17.435 1.420 17.695 2.580 ;
      RECT 18.215 1.420 18.475 2.580 ;
      RECT 18.995 1.420 19.255 2.580 ;
      RECT 19.775 1.420 20.035 2.580 ;
      RECT 20.555 1.420 20.815 2.580 ;
      RECT 21.335 1.420 21.595 2.580 ;
      RECT 22.115 1.420 22.375 2.580 ;
      RECT 22.895 1.420 23.155 2.580 ;
      RECT 23.675 1.420 23.935 2.580 ;
      RECT 24.455 1.420 24.715 2.580 ;
      RECT 25.235 1.420 25.495 2.580 ;
      RECT 26.015 1.420 26.275 2.580 ;
      RECT 26.795 1.420 27.055 2.580 ;
      RECT 27.575 1.420 27.835 2.580 ;
      RECT 28.355 1.420 28.615 2.580 ;
      RECT 29.135 1.420 29.395 2.580 ;
      RECT 29.915 1.420 30.175 2.580 ;
      RECT 30.695 1.420 30.955 2.580 ;
      RECT 31.475 1.420 31.735 2.580 ;
      RECT 32.255 1.420 32.515 2.580 ;
      RECT 7.670 2.720 13.420 3.040 ;
      RECT 17.030 2.720 19.660 3.040 ;
      RECT 26.390 2.720 29.020 3.040 ;
      RECT 0.125 3.465 33.035 3.520 ;
      RECT 0.125 3.520 16.585 3.820 ;
      RECT 16.985 3.520 33.445 3.820 ;
      RECT 0.125 3.820 33.445 3.875 ;
    LAYER met2 ;
      RECT 1.060 0.980 14.735 1.260 ;
      RECT 15.235 0.980 32.510 1.260 ;
      RECT 1.060 1.440 15.635 1.720 ;
      RECT 16.135 1.440 32.510 1.720 ;
      RECT 1.060 1.860 16.535 2.140 ;
      RECT 17.035 1.860 32.510 2.140 ;
      RECT 1.025 1.870 1.060 2.130 ;
      RECT 32.510 1.870 32.545 2.130 ;
      RECT 1.060 2.280 17.435 2.560 ;
      RECT 17.935 2.280 32.510 2.560 ;
      RECT 1.060 2.740 18.335 3.020 ;
      RECT 18.835 2.740 32.510 3.020 ;
  END
END pair_nfet_interdigitated

END LIBRARY
