# pair_pfet_2row, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_pfet_2row
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_pfet_2row 0 0 ;
  SIZE 13.590 BY 8.960 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.990 2.005 1.350 2.265 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 12.240 6.695 12.600 6.955 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.745 1.035 5.245 1.315 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.345 7.645 8.845 7.925 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.990 2.425 1.350 2.685 ;
      LAYER met1 ;
        RECT 12.240 6.275 12.600 6.535 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 6.595 0.235 6.995 0.535 ;
      LAYER met1 ;
        RECT 6.595 8.425 6.995 8.725 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 13.410 0.590 ;
      RECT 0.180 0.590 0.590 8.370 ;
      RECT 13.000 0.590 13.410 8.780 ;
      RECT 2.030 1.010 2.590 1.340 ;
      RECT 11.000 1.010 11.560 1.340 ;
      RECT 3.900 1.090 5.010 1.260 ;
      RECT 8.580 1.090 9.690 1.260 ;
      RECT 2.030 1.340 2.200 3.770 ;
      RECT 11.390 1.340 11.560 3.770 ;
      RECT 2.810 1.540 2.980 3.570 ;
      RECT 3.590 1.540 3.760 3.570 ;
      RECT 4.370 1.540 4.540 3.570 ;
      RECT 5.150 1.540 5.320 3.570 ;
      RECT 5.930 1.540 6.100 3.570 ;
      RECT 6.710 1.540 6.880 3.570 ;
      RECT 7.490 1.540 7.660 3.570 ;
      RECT 8.270 1.540 8.440 3.570 ;
      RECT 9.050 1.540 9.220 3.570 ;
      RECT 9.830 1.540 10.000 3.570 ;
      RECT 10.610 1.540 10.780 3.570 ;
      RECT 2.030 3.770 2.590 4.100 ;
      RECT 11.000 3.770 11.560 4.100 ;
      RECT 5.460 3.850 8.130 4.020 ;
      RECT 1.490 4.275 12.100 4.685 ;
      RECT 2.030 4.860 2.590 5.190 ;
      RECT 11.000 4.860 11.560 5.190 ;
      RECT 5.460 4.940 8.130 5.110 ;
      RECT 2.030 5.190 2.200 7.620 ;
      RECT 11.390 5.190 11.560 7.620 ;
      RECT 2.810 5.390 2.980 7.420 ;
      RECT 3.590 5.390 3.760 7.420 ;
      RECT 4.370 5.390 4.540 7.420 ;
      RECT 5.150 5.390 5.320 7.420 ;
      RECT 5.930 5.390 6.100 7.420 ;
      RECT 6.710 5.390 6.880 7.420 ;
      RECT 7.490 5.390 7.660 7.420 ;
      RECT 8.270 5.390 8.440 7.420 ;
      RECT 9.050 5.390 9.220 7.420 ;
      RECT 9.830 5.390 10.000 7.420 ;
      RECT 10.610 5.390 10.780 7.420 ;
      RECT 2.030 7.620 2.590 7.950 ;
      RECT 11.000 7.620 11.560 7.950 ;
      RECT 3.900 7.700 5.010 7.870 ;
      RECT 8.580 7.700 9.690 7.870 ;
      RECT 0.180 8.370 13.000 8.780 ;
    LAYER met1 ;
      RECT 0.180 0.180 13.410 0.235 ;
      RECT 0.180 0.235 6.595 0.535 ;
      RECT 6.995 0.235 13.410 0.535 ;
      RECT 0.180 0.535 13.410 0.590 ;
      RECT 0.180 0.590 0.590 4.275 ;
      RECT 13.000 0.590 13.410 8.370 ;
      RECT 3.920 1.015 4.990 1.335 ;
      RECT 8.600 1.015 9.670 1.335 ;
      RECT 1.985 1.475 2.245 3.635 ;
      RECT 2.765 1.475 3.025 3.635 ;
      RECT 3.545 1.475 3.805 3.635 ;
      RECT 4.325 1.475 4.585 3.635 ;
      RECT 5.105 1.475 5.365 3.635 ;
      RECT 5.885 1.475 6.145 3.635 ;
      RECT 6.665 1.475 6.925 3.635 ;
      RECT 7.445 1.475 7.705 3.635 ;
      RECT 8.225 1.475 8.485 3.635 ;
      RECT 9.005 1.475 9.265 3.635 ;
      RECT 9.785 1.475 10.045 3.635 ;
      RECT 10.565 1.475 10.825 3.635 ;
      RECT 11.345 1.475 11.605 3.635 ;
      RECT 1.350 2.005 1.810 2.265 ;
      RECT 1.350 2.425 1.810 2.685 ;
      RECT 5.480 3.775 8.110 4.095 ;
      RECT 0.180 4.275 13.000 4.685 ;
      RECT 0.180 4.685 0.590 8.370 ;
      RECT 5.480 4.865 8.110 5.185 ;
      RECT 1.985 5.325 2.245 7.485 ;
      RECT 2.765 5.325 3.025 7.485 ;
      RECT 3.545 5.325 3.805 7.485 ;
      RECT 4.325 5.325 4.585 7.485 ;
      RECT 5.105 5.325 5.365 7.485 ;
      RECT 5.885 5.325 6.145 7.485 ;
      RECT 6.665 5.325 6.925 7.485 ;
      RECT 7.445 5.325 7.705 7.485 ;
      RECT 8.225 5.325 8.485 7.485 ;
      RECT 9.005 5.325 9.265 7.485 ;
      RECT 9.785 5.325 10.045 7.485 ;
      RECT 10.565 5.325 10.825 7.485 ;
      RECT 11.345 5.325 11.605 7.485 ;
      RECT 11.780 6.275 12.240 6.535 ;
      RECT 11.780 6.695 12.240 6.955 ;
      RECT 3.920 7.625 4.990 7.945 ;
      RECT 8.600 7.625 9.670 7.945 ;
      RECT 0.180 8.370 13.410 8.425 ;
      RECT 0.180 8.425 6.595 8.725 ;
      RECT 6.995 8.425 13.410 8.725 ;
      RECT 0.180 8.725 13.410 8.780 ;
    LAYER met2 ;
      RECT 1.490 1.035 4.745 1.315 ;
      RECT 5.245 1.035 12.100 1.315 ;
      RECT 1.490 1.995 12.100 2.275 ;
      RECT 1.490 2.415 12.100 2.695 ;
      RECT 1.490 2.835 12.100 3.115 ;
      RECT 1.490 3.795 12.100 4.075 ;
      RECT 1.490 4.885 12.100 5.165 ;
      RECT 1.490 5.845 12.100 6.125 ;
      RECT 1.490 6.265 12.100 6.545 ;
      RECT 1.490 6.685 12.100 6.965 ;
      RECT 1.490 7.645 8.345 7.925 ;
      RECT 8.845 7.645 12.100 7.925 ;
    LAYER met3 ;
      RECT 1.490 0.990 1.860 5.210 ;
      RECT 2.160 1.950 2.530 6.170 ;
      RECT 2.830 2.370 3.200 6.590 ;
      RECT 10.390 2.370 10.760 6.590 ;
      RECT 11.060 2.790 11.430 7.010 ;
      RECT 11.730 3.750 12.100 7.970 ;
  END
END pair_pfet_2row

END LIBRARY
