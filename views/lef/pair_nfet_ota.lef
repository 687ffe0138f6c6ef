# pair_nfet_ota, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_nfet_ota
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_nfet_ota 0 0 ;
  SIZE 11.090 BY 8.840 ;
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
        RECT 6.195 6.620 6.695 6.900 ;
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
        RECT 7.095 7.580 7.595 7.860 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.295 2.360 5.795 2.640 ;
      LAYER met2 ;
        RECT 5.295 6.200 5.795 6.480 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 5.345 0.180 5.745 0.480 ;
      LAYER met1 ;
        RECT 5.345 8.360 5.745 8.660 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 10.965 0.535 ;
      RECT 0.125 0.535 0.535 8.305 ;
      RECT 10.555 0.535 10.965 8.715 ;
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
      RECT 1.060 4.215 10.030 4.625 ;
      RECT 1.100 4.795 1.910 5.125 ;
      RECT 9.180 4.795 9.990 5.125 ;
      RECT 4.740 4.875 6.350 5.045 ;
      RECT 1.100 5.125 1.270 7.555 ;
      RECT 9.820 5.125 9.990 7.555 ;
      RECT 2.380 5.325 2.550 7.355 ;
      RECT 3.660 5.325 3.830 7.355 ;
      RECT 4.180 5.325 4.350 7.355 ;
      RECT 5.460 5.325 5.630 7.355 ;
      RECT 6.740 5.325 6.910 7.355 ;
      RECT 7.260 5.325 7.430 7.355 ;
      RECT 8.540 5.325 8.710 7.355 ;
      RECT 1.100 7.555 1.910 7.885 ;
      RECT 9.180 7.555 9.990 7.885 ;
      RECT 2.940 7.635 3.270 7.805 ;
      RECT 7.820 7.635 8.150 7.805 ;
      RECT 0.125 8.305 10.555 8.715 ;
    LAYER met1 ;
      RECT 0.125 0.125 10.965 0.180 ;
      RECT 0.125 0.180 5.345 0.480 ;
      RECT 5.745 0.180 10.965 0.480 ;
      RECT 0.125 0.480 10.965 0.535 ;
      RECT 0.125 0.535 0.535 4.215 ;
      RECT 10.555 0.535 10.965 8.305 ;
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
      RECT 0.125 4.215 10.555 4.625 ;
      RECT 0.125 4.625 0.535 8.305 ;
      RECT 4.760 4.800 6.330 5.120 ;
      RECT 1.055 5.260 1.315 7.420 ;
      RECT 2.335 5.260 2.595 7.420 ;
      RECT 3.615 5.260 3.875 7.420 ;
      RECT 4.135 5.260 4.395 7.420 ;
      RECT 5.415 5.260 5.675 7.420 ;
      RECT 6.695 5.260 6.955 7.420 ;
      RECT 7.215 5.260 7.475 7.420 ;
      RECT 8.495 5.260 8.755 7.420 ;
      RECT 9.775 5.260 10.035 7.420 ;
      RECT 2.960 7.560 3.250 7.880 ;
      RECT 7.840 7.560 8.130 7.880 ;
      RECT 0.125 8.305 10.965 8.360 ;
      RECT 0.125 8.360 5.345 8.660 ;
      RECT 5.745 8.360 10.965 8.660 ;
      RECT 0.125 8.660 10.965 8.715 ;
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
      RECT 1.060 4.820 10.030 5.100 ;
      RECT 1.060 5.780 10.030 6.060 ;
      RECT 1.060 6.200 5.295 6.480 ;
      RECT 5.795 6.200 10.030 6.480 ;
      RECT 1.025 6.210 1.060 6.470 ;
      RECT 10.030 6.210 10.065 6.470 ;
      RECT 1.060 6.620 6.195 6.900 ;
      RECT 6.695 6.620 10.030 6.900 ;
      RECT 1.060 7.580 7.095 7.860 ;
      RECT 7.595 7.580 10.030 7.860 ;
    LAYER met3 ;
      RECT 1.060 0.935 1.430 5.145 ;
      RECT 1.730 1.895 2.100 6.105 ;
      RECT 2.400 2.315 2.770 6.525 ;
      RECT 8.320 2.315 8.690 6.525 ;
      RECT 8.990 2.735 9.360 6.945 ;
      RECT 9.660 3.695 10.030 7.905 ;
  END
END pair_nfet_ota

END LIBRARY
