# pair_pfet_inner_dummy, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_pfet_inner_dummy
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_pfet_inner_dummy 0 0 ;
  SIZE 10.940 BY 4.110 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.320 1.495 4.820 1.775 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.120 2.335 6.620 2.615 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.420 1.035 3.920 1.315 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.020 2.795 7.520 3.075 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.220 1.915 5.720 2.195 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 5.270 0.235 5.670 0.535 ;
      LAYER met1 ;
        RECT 5.270 3.575 5.670 3.875 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 10.760 0.590 ;
      RECT 0.180 0.590 0.590 3.520 ;
      RECT 10.350 0.590 10.760 3.930 ;
      RECT 1.155 1.010 1.615 1.340 ;
      RECT 5.385 1.010 5.845 1.340 ;
      RECT 9.325 1.010 9.785 1.340 ;
      RECT 1.945 1.090 2.275 1.260 ;
      RECT 4.725 1.090 5.055 1.260 ;
      RECT 6.985 1.090 7.895 1.260 ;
      RECT 1.155 1.340 1.325 2.770 ;
      RECT 5.675 1.340 5.845 2.560 ;
      RECT 9.615 1.340 9.785 2.770 ;
      RECT 1.735 1.550 1.905 2.560 ;
      RECT 2.315 1.550 2.485 2.560 ;
      RECT 2.835 1.550 3.005 2.560 ;
      RECT 3.415 1.550 3.585 2.560 ;
      RECT 3.995 1.550 4.165 2.560 ;
      RECT 4.515 1.550 4.685 2.560 ;
      RECT 5.095 1.550 5.265 2.770 ;
      RECT 6.255 1.550 6.425 2.560 ;
      RECT 6.775 1.550 6.945 2.560 ;
      RECT 7.355 1.550 7.525 2.560 ;
      RECT 7.935 1.550 8.105 2.560 ;
      RECT 8.455 1.550 8.625 2.560 ;
      RECT 9.035 1.550 9.205 2.560 ;
      RECT 1.155 2.770 1.615 3.100 ;
      RECT 5.095 2.770 5.555 3.100 ;
      RECT 9.325 2.770 9.785 3.100 ;
      RECT 3.045 2.850 3.955 3.020 ;
      RECT 5.885 2.850 6.215 3.020 ;
      RECT 8.665 2.850 8.995 3.020 ;
      RECT 0.180 3.520 10.350 3.930 ;
    LAYER met1 ;
      RECT 0.180 0.180 10.760 0.235 ;
      RECT 0.180 0.235 5.270 0.535 ;
      RECT 5.670 0.235 10.760 0.535 ;
      RECT 0.180 0.535 10.760 0.590 ;
      RECT 0.180 0.590 0.590 3.520 ;
      RECT 10.350 0.590 10.760 3.520 ;
      RECT 1.965 1.015 2.255 1.335 ;
      RECT 4.745 1.015 5.035 1.335 ;
      RECT 7.005 1.015 7.875 1.335 ;
      RECT 1.110 1.475 1.370 2.635 ;
      RECT 1.690 1.475 1.950 2.635 ;
      RECT 2.270 1.475 2.530 2.635 ;
      RECT 2.790 1.475 3.050 2.635 ;
      RECT 3.370 1.475 3.630 2.635 ;
      RECT 3.950 1.475 4.210 2.635 ;
      RECT 4.470 1.475 4.730 2.635 ;
      RECT 5.050 1.475 5.310 2.635 ;
      RECT 5.630 1.475 5.890 2.635 ;
      RECT 6.210 1.475 6.470 2.635 ;
      RECT 6.730 1.475 6.990 2.635 ;
      RECT 7.310 1.475 7.570 2.635 ;
      RECT 7.890 1.475 8.150 2.635 ;
      RECT 8.410 1.475 8.670 2.635 ;
      RECT 8.990 1.475 9.250 2.635 ;
      RECT 9.570 1.475 9.830 2.635 ;
      RECT 3.065 2.775 3.935 3.095 ;
      RECT 5.905 2.775 6.195 3.095 ;
      RECT 8.685 2.775 8.975 3.095 ;
      RECT 0.180 3.520 10.760 3.575 ;
      RECT 0.180 3.575 5.270 3.875 ;
      RECT 5.670 3.575 10.760 3.875 ;
      RECT 0.180 3.875 10.760 3.930 ;
    LAYER met2 ;
      RECT 1.115 1.035 3.420 1.315 ;
      RECT 3.920 1.035 9.825 1.315 ;
      RECT 1.115 1.495 4.320 1.775 ;
      RECT 4.820 1.495 9.825 1.775 ;
      RECT 1.115 1.915 5.220 2.195 ;
      RECT 5.720 1.915 9.825 2.195 ;
      RECT 1.080 1.925 1.115 2.185 ;
      RECT 9.825 1.925 9.860 2.185 ;
      RECT 1.115 2.335 6.120 2.615 ;
      RECT 6.620 2.335 9.825 2.615 ;
      RECT 1.115 2.795 7.020 3.075 ;
      RECT 7.520 2.795 9.825 3.075 ;
  END
END pair_pfet_inner_dummy

END LIBRARY
