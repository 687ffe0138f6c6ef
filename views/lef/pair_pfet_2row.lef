# pair_pfet_2row, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_pfet_2row
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_pfet_2row 0 0 ;
  SIZE 13.590 BY 8.950 ;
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
        RECT 12.240 6.685 12.600 6.945 ;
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
        RECT 8.345 7.635 8.845 7.915 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.990 2.425 1.350 2.685 ;
      LAYER met1 ;
        RECT 12.240 6.265 12.600 6.525 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 6.595 0.235 6.995 0.535 ;
      LAYER met1 ;
        RECT 6.595 8.415 6.995 8.715 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 13.410 0.590 ;
      RECT 0.180 0.590 0.590 8.360 ;
      RECT 13.000 0.590 13.410 8.770 ;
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
      RECT 1.490 4.270 12.100 4.680 ;
      RECT 2.030 4.850 2.590 5.180 ;
      RECT 11.000 4.850 11.560 5.180 ;
      RECT 5.460 4.930 8.130 5.100 ;
      RECT 2.030 5.180 2.200 7.610 ;
      RECT 11.390 5.180 11.560 7.610 ;
      RECT 2.810 5.380 2.980 7.410 ;
      RECT 3.590 5.380 3.760 7.410 ;
      RECT 4.370 5.380 4.540 7.410 ;
      RECT 5.150 5.380 5.320 7.410 ;
      RECT 5.930 5.380 6.100 7.410 ;
      RECT 6.710 5.380 6.880 7.410 ;
      RECT 7.490 5.380 7.660 7.410 ;
      RECT 8.270 5.380 8.440 7.410 ;
      RECT 9.050 5.380 9.220 7.410 ;
      RECT 9.830 5.380 10.000 7.410 ;
      RECT 10.610 5.380 10.780 7.410 ;
      RECT 2.030 7.610 2.590 7.940 ;
      RECT 11.000 7.610 11.560 7.940 ;
      RECT 3.900 7.690 5.010 7.860 ;
      RECT 8.580 7.690 9.690 7.860 ;
      RECT 0.180 8.360 13.000 8.770 ;
    LAYER met1 ;
      RECT 0.180 0.180 13.410 0.235 ;
      RECT 0.180 0.235 6.595 0.535 ;
      RECT 6.995 0.235 13.410 0.535 ;
      RECT 0.180 0.535 13.410 0.590 ;
      RECT 0.180 0.590 0.590 4.270 ;
      RECT 13.000 0.590 13.410 8.360 ;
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
      RECT 0.180 4.270 13.000 4.680 ;
      RECT 0.180 4.680 0.590 8.360 ;
      RECT 5.480 4.855 8.110 5.175 ;
      RECT 1.985 5.315 2.245 7.475 ;
      RECT 2.765 5.315 3.025 7.475 ;
      RECT 3.545 5.315 3.805 7.475 ;
      RECT 4.325 5.315 4.585 7.475 ;
      RECT 5.105 5.315 5.365 7.475 ;
      RECT 5.885 5.315 6.145 7.475 ;
      RECT 6.665 5.315 6.925 7.475 ;
      RECT 7.445 5.315 7.705 7.475 ;
      RECT 8.225 5.315 8.485 7.475 ;
      RECT 9.005 5.315 9.265 7.475 ;
      RECT 9.785 5.315 10.045 7.475 ;
      RECT 10.565 5.315 10.825 7.475 ;
      RECT 11.345 5.315 11.605 7.475 ;
      RECT 11.780 6.265 12.240 6.525 ;
      RECT 11.780 6.685 12.240 6.945 ;
      RECT 3.920 7.615 4.990 7.935 ;
      RECT 8.600 7.615 9.670 7.935 ;
      RECT 0.180 8.360 13.410 8.415 ;
      RECT 0.180 8.415 6.595 8.715 ;
      RECT 6.995 8.415 13.410 8.715 ;
      RECT 0.180 8.715 13.410 8.770 ;
    LAYER met2 ;
      RECT 1.490 1.035 4.745 1.315 ;
      RECT 5.245 1.035 12.100 1.315 ;
      RECT 1.490 1.995 12.100 2.275 ;
      RECT 1.490 2.415 12.100 2.695 ;
      RECT 1.490 2.835 12.100 3.115 ;
      RECT 1.490 3.795 12.100 4.075 ;
      RECT 1.490 4.875 12.100 5.155 ;
      RECT 1.490 5.835 12.100 6.115 ;
      RECT 1.490 6.255 12.100 6.535 ;
      RECT 1.490 6.675 12.100 6.955 ;
      RECT 1.490 7.635 8.345 7.915 ;
      RECT 8.845 7.635 12.100 7.915 ;
    LAYER met3 ;
      RECT 1.490 0.990 1.860 5.200 ;
      RECT 2.160 1.950 2.530 6.160 ;
      RECT 2.830 2.370 3.200 6.580 ;
      RECT 10.390 2.370 10.760 6.580 ;
      RECT 11.060 2.790 11.430 7.000 ;
      RECT 11.730 3.750 12.100 7.960 ;
  END
END pair_pfet_2row

END LIBRARY
