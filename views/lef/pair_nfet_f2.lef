# pair_nfet_f2, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_nfet_f2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_nfet_f2 0 0 ;
  SIZE 14.090 BY 6.980 ;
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
        RECT 8.045 4.735 9.245 5.935 ;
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
        RECT 9.995 5.545 10.495 6.045 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.795 1.925 7.295 2.205 ;
      LAYER met2 ;
        RECT 6.795 4.775 7.295 5.055 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 6.845 0.180 7.245 0.480 ;
      LAYER met1 ;
        RECT 6.845 6.500 7.245 6.800 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 13.965 0.535 ;
      RECT 0.125 0.535 0.535 6.445 ;
      RECT 13.555 0.535 13.965 6.855 ;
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
      RECT 0.935 3.285 13.155 3.695 ;
      RECT 4.380 3.870 4.705 4.200 ;
      RECT 9.385 3.870 9.710 4.200 ;
      RECT 6.235 3.950 7.855 4.120 ;
      RECT 4.380 4.200 4.550 5.630 ;
      RECT 9.540 4.200 9.710 5.630 ;
      RECT 4.810 4.410 4.980 5.420 ;
      RECT 5.240 4.410 5.410 5.420 ;
      RECT 5.670 4.410 5.840 5.420 ;
      RECT 6.100 4.410 6.270 5.420 ;
      RECT 6.530 4.410 6.700 5.420 ;
      RECT 6.960 4.410 7.130 5.420 ;
      RECT 7.390 4.410 7.560 5.420 ;
      RECT 7.820 4.410 7.990 5.420 ;
      RECT 8.250 4.410 8.420 5.420 ;
      RECT 8.680 4.410 8.850 5.420 ;
      RECT 9.110 4.410 9.280 5.420 ;
      RECT 4.380 5.630 4.705 5.960 ;
      RECT 9.385 5.630 9.710 5.960 ;
      RECT 5.375 5.710 6.135 5.880 ;
      RECT 7.955 5.710 8.715 5.880 ;
      RECT 0.125 6.445 13.555 6.855 ;
    LAYER met1 ;
      RECT 0.125 0.125 13.965 0.180 ;
      RECT 0.125 0.180 6.845 0.480 ;
      RECT 7.245 0.180 13.965 0.480 ;
      RECT 0.125 0.480 13.965 0.535 ;
      RECT 0.125 0.535 0.535 3.285 ;
      RECT 13.555 0.535 13.965 6.445 ;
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
      RECT 0.125 3.285 13.555 3.695 ;
      RECT 0.125 3.695 0.535 6.445 ;
      RECT 6.255 3.875 7.835 4.195 ;
      RECT 4.335 4.335 4.595 5.495 ;
      RECT 4.765 4.335 5.025 5.495 ;
      RECT 5.195 4.335 5.455 5.495 ;
      RECT 5.625 4.335 5.885 5.495 ;
      RECT 6.055 4.335 6.315 5.495 ;
      RECT 6.485 4.335 6.745 5.495 ;
      RECT 6.915 4.335 7.175 5.495 ;
      RECT 7.345 4.335 7.605 5.495 ;
      RECT 7.775 4.335 8.035 5.495 ;
      RECT 8.205 4.335 8.465 5.495 ;
      RECT 8.635 4.335 8.895 5.495 ;
      RECT 9.065 4.335 9.325 5.495 ;
      RECT 9.495 4.335 9.755 5.495 ;
      RECT 5.395 5.635 6.115 5.955 ;
      RECT 7.975 5.635 8.695 5.955 ;
      RECT 0.125 6.445 13.965 6.500 ;
      RECT 0.125 6.500 6.845 6.800 ;
      RECT 7.245 6.500 13.965 6.800 ;
      RECT 0.125 6.800 13.965 6.855 ;
    LAYER met2 ;
      RECT 0.935 1.045 13.155 1.325 ;
      RECT 0.935 1.505 13.155 1.785 ;
      RECT 0.935 1.925 6.795 2.205 ;
      RECT 7.295 1.925 13.155 2.205 ;
      RECT 0.935 2.345 13.155 2.625 ;
      RECT 0.935 2.805 13.155 3.085 ;
      RECT 0.935 3.895 13.155 4.175 ;
      RECT 0.935 4.355 13.155 4.635 ;
      RECT 0.935 4.775 6.795 5.055 ;
      RECT 7.295 4.775 13.155 5.055 ;
      RECT 0.935 5.195 13.155 5.475 ;
      RECT 0.935 5.655 13.155 5.935 ;
    LAYER met3 ;
      RECT 0.935 1.000 1.305 4.220 ;
      RECT 5.195 1.395 5.695 1.895 ;
      RECT 1.605 1.460 1.975 4.680 ;
      RECT 2.275 1.880 2.645 5.100 ;
      RECT 11.445 1.880 11.815 5.100 ;
      RECT 12.115 2.300 12.485 5.520 ;
      RECT 12.785 2.760 13.155 5.980 ;
      RECT 8.395 5.085 8.895 5.585 ;
  END
END pair_nfet_f2

END LIBRARY
