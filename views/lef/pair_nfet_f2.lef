# pair_nfet_f2, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_nfet_f2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_nfet_f2 0 0 ;
  SIZE 14.090 BY 6.970 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 4.845 1.045 6.045 2.245 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 8.045 4.725 9.245 5.925 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.595 0.935 4.095 1.435 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.995 5.535 10.495 6.035 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.795 1.925 7.295 2.205 ;
      LAYER met2 ;
        RECT 6.795 4.765 7.295 5.045 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 6.845 0.180 7.245 0.480 ;
      LAYER met1 ;
        RECT 6.845 6.490 7.245 6.790 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 13.965 0.535 ;
      RECT 0.125 0.535 0.535 6.435 ;
      RECT 13.555 0.535 13.965 6.845 ;
      RECT 4.380 1.020 4.705 1.350 ;
      RECT 9.385 1.020 9.710 1.350 ;
      RECT 5.375 1.100 6.135 1.270 ;
      RECT 7.955 1.100 8.715 1.270 ;
      RECT 4.380 1.350 4.550 2.780 ;
      RECT 9.540 1.350 9.710 2.780 ;
      RECT 4.810 1.560 4.980 2.570 ;
      RECT 5.240 1.560 5.410 2.570 ;
      RECT 5.670 1.560 5.840 2.570 ;
      RECT 6.100 1.560 6.270 2.570 ;
      RECT 6.530 1.560 6.700 2.570 ;
      RECT 6.960 1.560 7.130 2.570 ;
      RECT 7.390 1.560 7.560 2.570 ;
      RECT 7.820 1.560 7.990 2.570 ;
      RECT 8.250 1.560 8.420 2.570 ;
      RECT 8.680 1.560 8.850 2.570 ;
      RECT 9.110 1.560 9.280 2.570 ;
      RECT 4.380 2.780 4.705 3.110 ;
      RECT 9.385 2.780 9.710 3.110 ;
      RECT 6.235 2.860 7.855 3.030 ;
      RECT 0.935 3.280 13.155 3.690 ;
      RECT 4.380 3.860 4.705 4.190 ;
      RECT 9.385 3.860 9.710 4.190 ;
      RECT 6.235 3.940 7.855 4.110 ;
      RECT 4.380 4.190 4.550 5.620 ;
      RECT 9.540 4.190 9.710 5.620 ;
      RECT 4.810 4.400 4.980 5.410 ;
      RECT 5.240 4.400 5.410 5.410 ;
      RECT 5.670 4.400 5.840 5.410 ;
      RECT 6.100 4.400 6.270 5.410 ;
      RECT 6.530 4.400 6.700 5.410 ;
      RECT 6.960 4.400 7.130 5.410 ;
      RECT 7.390 4.400 7.560 5.410 ;
      RECT 7.820 4.400 7.990 5.410 ;
      RECT 8.250 4.400 8.420 5.410 ;
      RECT 8.680 4.400 8.850 5.410 ;
      RECT 9.110 4.400 9.280 5.410 ;
      RECT 4.380 5.620 4.705 5.950 ;
      RECT 9.385 5.620 9.710 5.950 ;
      RECT 5.375 5.700 6.135 5.870 ;
      RECT 7.955 5.700 8.715 5.870 ;
      RECT 0.125 6.435 13.555 6.845 ;
    LAYER met1 ;
      RECT 0.125 0.125 13.965 0.180 ;
      RECT 0.125 0.180 6.845 0.480 ;
      RECT 7.245 0.180 13.965 0.480 ;
      RECT 0.125 0.480 13.965 0.535 ;
      RECT 0.125 0.535 0.535 3.280 ;
      RECT 13.555 0.535 13.965 6.435 ;
      RECT 5.395 1.025 6.115 1.345 ;
      RECT 7.975 1.025 8.695 1.345 ;
      RECT 4.335 1.485 4.595 2.645 ;
      RECT 4.765 1.485 5.025 2.645 ;
      RECT 5.195 1.485 5.455 2.645 ;
      RECT 5.625 1.485 5.885 2.645 ;
      RECT 6.055 1.485 6.315 2.645 ;
      RECT 6.485 1.485 6.745 2.645 ;
      RECT 6.915 1.485 7.175 2.645 ;
      RECT 7.345 1.485 7.605 2.645 ;
      RECT 7.775 1.485 8.035 2.645 ;
      RECT 8.205 1.485 8.465 2.645 ;
      RECT 8.635 1.485 8.895 2.645 ;
      RECT 9.065 1.485 9.325 2.645 ;
      RECT 9.495 1.485 9.755 2.645 ;
      RECT 6.255 2.785 7.835 3.105 ;
      RECT 0.125 3.280 13.555 3.690 ;
      RECT 0.125 3.690 0.535 6.435 ;
      RECT 6.255 3.865 7.835 4.185 ;
      RECT 4.335 4.325 4.595 5.485 ;
      RECT 4.765 4.325 5.025 5.485 ;
      RECT 5.195 4.325 5.455 5.485 ;
      RECT 5.625 4.325 5.885 5.485 ;
      RECT 6.055 4.325 6.315 5.485 ;
      RECT 6.485 4.325 6.745 5.485 ;
      RECT 6.915 4.325 7.175 5.485 ;
      RECT 7.345 4.325 7.605 5.485 ;
      RECT 7.775 4.325 8.035 5.485 ;
      RECT 8.205 4.325 8.465 5.485 ;
      RECT 8.635 4.325 8.895 5.485 ;
      RECT 9.065 4.325 9.325 5.485 ;
      RECT 9.495 4.325 9.755 5.485 ;
      RECT 5.395 5.625 6.115 5.945 ;
      RECT 7.975 5.625 8.695 5.945 ;
      RECT 0.125 6.435 13.965 6.490 ;
      RECT 0.125 6.490 6.845 6.790 ;
      RECT 7.245 6.490 13.965 6.790 ;
      RECT 0.125 6.790 13.965 6.845 ;
    LAYER met2 ;
      RECT 0.935 1.045 13.155 1.325 ;
      RECT 0.935 1.505 13.155 1.785 ;
      RECT 0.935 1.925 6.795 2.205 ;
      RECT 7.295 1.925 13.155 2.205 ;
      RECT 0.935 2.345 13.155 2.625 ;
      RECT 0.935 2.805 13.155 3.085 ;
      RECT 0.935 3.885 13.155 4.165 ;
      RECT 0.935 4.345 13.155 4.625 ;
      RECT 0.935 4.765 6.795 5.045 ;
      RECT 7.295 4.765 13.155 5.045 ;
      RECT 0.935 5.185 13.155 5.465 ;
      RECT 0.935 5.645 13.155 5.925 ;
    LAYER met3 ;
      RECT 0.935 1.000 1.305 4.210 ;
      RECT 5.195 1.395 5.695 1.895 ;
      RECT 1.605 1.460 1.975 4.670 ;
      RECT 2.275 1.880 2.645 5.090 ;
      RECT 11.445 1.880 11.815 5.090 ;
      RECT 12.115 2.300 12.485 5.510 ;
      RECT 12.785 2.760 13.155 5.970 ;
      RECT 8.395 5.075 8.895 5.575 ;
  END
END pair_nfet_f2

END LIBRARY
