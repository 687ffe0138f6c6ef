# pair_nfet_w042_none, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_nfet_w042_none
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_nfet_w042_none 0 0 ;
  SIZE 10.590 BY 6.840 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.145 1.440 4.645 1.720 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.945 5.120 6.445 5.400 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.245 0.980 3.745 1.260 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.845 5.580 7.345 5.860 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.045 1.860 5.545 2.140 ;
      LAYER met2 ;
        RECT 5.045 4.700 5.545 4.980 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 5.095 0.180 5.495 0.480 ;
      LAYER met1 ;
        RECT 5.095 6.360 5.495 6.660 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 10.465 0.535 ;
      RECT 3.400 0.955 3.725 1.285 ;
      RECT 6.865 0.955 7.190 1.285 ;
      RECT 3.965 1.035 4.295 1.205 ;
      RECT 6.295 1.035 6.625 1.205 ;
      RECT 3.400 1.285 3.570 2.715 ;
      RECT 7.020 1.285 7.190 2.715 ;
      RECT 3.830 1.835 4.000 2.165 ;
      RECT 4.260 1.835 4.430 2.165 ;
      RECT 4.780 1.835 4.950 2.165 ;
      RECT 5.210 1.835 5.380 2.165 ;
      RECT 5.640 1.835 5.810 2.165 ;
      RECT 6.160 1.835 6.330 2.165 ;
      RECT 6.590 1.835 6.760 2.165 ;
      RECT 3.400 2.715 3.725 3.045 ;
      RECT 6.865 2.715 7.190 3.045 ;
      RECT 4.915 2.795 5.675 2.965 ;
      RECT 0.935 3.215 9.655 3.625 ;
      RECT 3.400 3.795 3.725 4.125 ;
      RECT 6.865 3.795 7.190 4.125 ;
      RECT 4.915 3.875 5.675 4.045 ;
      RECT 3.400 4.125 3.570 5.555 ;
      RECT 7.020 4.125 7.190 5.555 ;
      RECT 3.830 4.675 4.000 5.005 ;
      RECT 4.260 4.675 4.430 5.005 ;
      RECT 4.780 4.675 4.950 5.005 ;
      RECT 5.210 4.675 5.380 5.005 ;
      RECT 5.640 4.675 5.810 5.005 ;
      RECT 6.160 4.675 6.330 5.005 ;
      RECT 6.590 4.675 6.760 5.005 ;
      RECT 3.400 5.555 3.725 5.885 ;
      RECT 6.865 5.555 7.190 5.885 ;
      RECT 3.965 5.635 4.295 5.805 ;
      RECT 6.295 5.635 6.625 5.805 ;
      RECT 0.125 6.305 10.465 6.715 ;
    LAYER met1 ;
      RECT 0.125 0.125 10.465 0.180 ;
      RECT 0.125 0.180 5.095 0.480 ;
      RECT 5.495 0.180 10.465 0.480 ;
      RECT 0.125 0.480 10.465 0.535 ;
      RECT 0.125 0.535 0.535 3.215 ;
      RECT 10.055 0.535 10.465 6.305 ;
      RECT 3.985 0.960 4.275 1.280 ;
      RECT 6.315 0.960 6.605 1.280 ;
      RECT 3.355 1.420 3.615 2.580 ;
      RECT 3.785 1.420 4.045 2.580 ;
      RECT 4.215 1.420 4.475 2.580 ;
      RECT 4.735 1.420 4.995 2.580 ;
      RECT 5.165 1.420 5.425 2.580 ;
      RECT 5.595 1.420 5.855 2.580 ;
      RECT 6.115 1.420 6.375 2.580 ;
      RECT 6.545 1.420 6.805 2.580 ;
      RECT 6.975 1.420 7.235 2.580 ;
      RECT 4.935 2.720 5.655 3.040 ;
      RECT 0.125 3.215 10.055 3.625 ;
      RECT 0.125 3.625 0.535 6.305 ;
      RECT 4.935 3.800 5.655 4.120 ;
      RECT 3.355 4.260 3.615 5.420 ;
      RECT 3.785 4.260 4.045 5.420 ;
      RECT 4.215 4.260 4.475 5.420 ;
      RECT 4.735 4.260 4.995 5.420 ;
      RECT 5.165 4.260 5.425 5.420 ;
      RECT 5.595 4.260 5.855 5.420 ;
      RECT 6.115 4.260 6.375 5.420 ;
      RECT 6.545 4.260 6.805 5.420 ;
      RECT 6.975 4.260 7.235 5.420 ;
      RECT 3.985 5.560 4.275 5.880 ;
      RECT 6.315 5.560 6.605 5.880 ;
      RECT 0.125 6.305 10.465 6.360 ;
      RECT 0.125 6.360 5.095 6.660 ;
      RECT 5.495 6.360 10.465 6.660 ;
      RECT 0.125 6.660 10.465 6.715 ;
    LAYER met2 ;
      RECT 0.935 0.980 3.245 1.260 ;
      RECT 3.745 0.980 9.655 1.260 ;
      RECT 0.935 1.440 4.145 1.720 ;
      RECT 4.645 1.440 9.655 1.720 ;
      RECT 0.935 1.860 5.045 2.140 ;
      RECT 5.545 1.860 9.655 2.140 ;
      RECT 0.935 2.280 9.655 2.560 ;
      RECT 0.935 2.740 9.655 3.020 ;
      RECT 0.935 3.820 9.655 4.100 ;
      RECT 0.935 4.280 9.655 4.560 ;
      RECT 0.935 4.700 5.045 4.980 ;
      RECT 5.545 4.700 9.655 4.980 ;
      RECT 0.935 5.120 5.945 5.400 ;
      RECT 6.445 5.120 9.655 5.400 ;
      RECT 0.935 5.580 6.845 5.860 ;
      RECT 7.345 5.580 9.655 5.860 ;
    LAYER met3 ;
      RECT 0.935 0.935 1.305 4.145 ;
      RECT 1.605 1.395 1.975 4.605 ;
      RECT 2.275 1.815 2.645 5.025 ;
      RECT 7.945 1.815 8.315 5.025 ;
      RECT 8.615 2.235 8.985 5.445 ;
      RECT 9.285 2.695 9.655 5.905 ;
  END
END pair_nfet_w042_none

END LIBRARY
