# pair_nfet_none, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_nfet_none
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_nfet_none 0 0 ;
  SIZE 11.090 BY 8.850 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.395 1.940 4.895 2.220 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.195 6.630 6.695 6.910 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.495 0.980 3.995 1.260 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.095 7.590 7.595 7.870 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.295 2.360 5.795 2.640 ;
      LAYER met2 ;
        RECT 5.295 6.210 5.795 6.490 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 5.345 0.180 5.745 0.480 ;
      LAYER met1 ;
        RECT 5.345 8.370 5.745 8.670 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 10.965 0.535 ;
      RECT 1.100 0.955 1.910 1.285 ;
      RECT 9.180 0.955 9.990 1.285 ;
      RECT 2.940 1.035 3.270 1.205 ;
      RECT 7.820 1.035 8.150 1.205 ;
      RECT 1.100 1.285 1.270 3.715 ;
      RECT 9.820 1.285 9.990 3.715 ;
      RECT 2.380 1.485 2.550 3.515 ;
      RECT 3.660 1.485 3.830 3.515 ;
      RECT 4.180 1.485 4.350 3.515 ;
      RECT 5.460 1.485 5.630 3.515 ;
      RECT 6.740 1.485 6.910 3.515 ;
      RECT 7.260 1.485 7.430 3.515 ;
      RECT 8.540 1.485 8.710 3.515 ;
      RECT 1.100 3.715 1.910 4.045 ;
      RECT 9.180 3.715 9.990 4.045 ;
      RECT 4.740 3.795 6.350 3.965 ;
      RECT 1.060 4.220 10.030 4.630 ;
      RECT 1.100 4.805 1.910 5.135 ;
      RECT 9.180 4.805 9.990 5.135 ;
      RECT 4.740 4.885 6.350 5.055 ;
      RECT 1.100 5.135 1.270 7.565 ;
      RECT 9.820 5.135 9.990 7.565 ;
      RECT 2.380 5.335 2.550 7.365 ;
      RECT 3.660 5.335 3.830 7.365 ;
      RECT 4.180 5.335 4.350 7.365 ;
      RECT 5.460 5.335 5.630 7.365 ;
      RECT 6.740 5.335 6.910 7.365 ;
      RECT 7.260 5.335 7.430 7.365 ;
      RECT 8.540 5.335 8.710 7.365 ;
      RECT 1.100 7.565 1.910 7.895 ;
      RECT 9.180 7.565 9.990 7.895 ;
      RECT 2.940 7.645 3.270 7.815 ;
      RECT 7.820 7.645 8.150 7.815 ;
      RECT 0.125 8.315 10.965 8.725 ;
    LAYER met1 ;
      RECT 0.125 0.125 10.965 0.180 ;
      RECT 0.125 0.180 5.345 0.480 ;
      RECT 5.745 0.180 10.965 0.480 ;
      RECT 0.125 0.480 10.965 0.535 ;
      RECT 0.125 0.535 0.535 4.220 ;
      RECT 10.555 0.535 10.965 8.315 ;
      RECT 2.960 0.960 3.250 1.280 ;
      RECT 7.840 0.960 8.130 1.280 ;
      RECT 1.055 1.420 1.315 3.580 ;
      RECT 2.335 1.420 2.595 3.580 ;
      RECT 3.615 1.420 3.875 3.580 ;
      RECT 4.135 1.420 4.395 3.580 ;
      RECT 5.415 1.420 5.675 3.580 ;
      RECT 6.695 1.420 6.955 3.580 ;
      RECT 7.215 1.420 7.475 3.580 ;
      RECT 8.495 1.420 8.755 3.580 ;
      RECT 9.775 1.420 10.035 3.580 ;
      RECT 4.760 3.720 6.330 4.040 ;
      RECT 0.125 4.220 10.555 4.630 ;
      RECT 0.125 4.630 0.535 8.315 ;
      RECT 4.760 4.810 6.330 5.130 ;
      RECT 1.055 5.270 1.315 7.430 ;
      RECT 2.335 5.270 2.595 7.430 ;
      RECT 3.615 5.270 3.875 7.430 ;
      RECT 4.135 5.270 4.395 7.430 ;
      RECT 5.415 5.270 5.675 7.430 ;
      RECT 6.695 5.270 6.955 7.430 ;
      RECT 7.215 5.270 7.475 7.430 ;
      RECT 8.495 5.270 8.755 7.430 ;
      RECT 9.775 5.270 10.035 7.430 ;
      RECT 2.960 7.570 3.250 7.890 ;
      RECT 7.840 7.570 8.130 7.890 ;
      RECT 0.125 8.315 10.965 8.370 ;
      RECT 0.125 8.370 5.345 8.670 ;
      RECT 5.745 8.370 10.965 8.670 ;
      RECT 0.125 8.670 10.965 8.725 ;
    LAYER met2 ;
      RECT 1.060 0.980 3.495 1.260 ;
      RECT 3.995 0.980 10.030 1.260 ;
      RECT 1.060 1.940 4.395 2.220 ;
      RECT 4.895 1.940 10.030 2.220 ;
      RECT 1.060 2.360 5.295 2.640 ;
      RECT 5.795 2.360 10.030 2.640 ;
      RECT 1.025 2.370 1.060 2.630 ;
      RECT 10.030 2.370 10.065 2.630 ;
      RECT 1.060 2.780 10.030 3.060 ;
      RECT 1.060 3.740 10.030 4.020 ;
      RECT 1.060 4.830 10.030 5.110 ;
      RECT 1.060 5.790 10.030 6.070 ;
      RECT 1.060 6.210 5.295 6.490 ;
      RECT 5.795 6.210 10.030 6.490 ;
      RECT 1.025 6.220 1.060 6.480 ;
      RECT 10.030 6.220 10.065 6.480 ;
      RECT 1.060 6.630 6.195 6.910 ;
      RECT 6.695 6.630 10.030 6.910 ;
      RECT 1.060 7.590 7.095 7.870 ;
      RECT 7.595 7.590 10.030 7.870 ;
    LAYER met3 ;
      RECT 1.060 0.935 1.430 5.155 ;
      RECT 1.730 1.895 2.100 6.115 ;
      RECT 2.400 2.315 2.770 6.535 ;
      RECT 8.320 2.315 8.690 6.535 ;
      RECT 8.990 2.735 9.360 6.955 ;
      RECT 9.660 3.695 10.030 7.915 ;
  END
END pair_nfet_none

END LIBRARY
