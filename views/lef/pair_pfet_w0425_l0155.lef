# pair_pfet_w0425_l0155, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_pfet_w0425_l0155
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_pfet_w0425_l0155 0 0 ;
  SIZE 10.700 BY 6.960 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.200 1.495 4.700 1.775 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.000 5.180 6.500 5.460 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.300 1.035 3.800 1.315 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.900 5.645 7.400 5.925 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.100 1.915 5.600 2.195 ;
      LAYER met2 ;
        RECT 5.100 4.760 5.600 5.040 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 5.150 0.235 5.550 0.535 ;
      LAYER met1 ;
        RECT 5.150 6.425 5.550 6.725 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 10.520 0.590 ;
      RECT 0.180 0.590 0.590 6.370 ;
      RECT 10.110 0.590 10.520 6.780 ;
      RECT 3.440 1.010 3.770 1.340 ;
      RECT 6.930 1.010 7.260 1.340 ;
      RECT 4.015 1.090 4.345 1.260 ;
      RECT 6.360 1.090 6.690 1.260 ;
      RECT 3.440 1.340 3.610 2.775 ;
      RECT 7.090 1.340 7.260 2.775 ;
      RECT 3.875 1.890 4.045 2.220 ;
      RECT 4.310 1.890 4.480 2.220 ;
      RECT 4.830 1.890 5.000 2.220 ;
      RECT 5.265 1.890 5.435 2.220 ;
      RECT 5.700 1.890 5.870 2.220 ;
      RECT 6.220 1.890 6.390 2.220 ;
      RECT 6.655 1.890 6.825 2.220 ;
      RECT 3.440 2.775 3.770 3.105 ;
      RECT 6.930 2.775 7.260 3.105 ;
      RECT 4.970 2.855 5.735 3.025 ;
      RECT 0.990 3.275 9.710 3.685 ;
      RECT 3.440 3.855 3.770 4.185 ;
      RECT 6.930 3.855 7.260 4.185 ;
      RECT 4.970 3.935 5.735 4.105 ;
      RECT 3.440 4.185 3.610 5.620 ;
      RECT 7.090 4.185 7.260 5.620 ;
      RECT 3.875 4.735 4.045 5.065 ;
      RECT 4.310 4.735 4.480 5.065 ;
      RECT 4.830 4.735 5.000 5.065 ;
      RECT 5.265 4.735 5.435 5.065 ;
      RECT 5.700 4.735 5.870 5.065 ;
      RECT 6.220 4.735 6.390 5.065 ;
      RECT 6.655 4.735 6.825 5.065 ;
      RECT 3.440 5.620 3.770 5.950 ;
      RECT 6.930 5.620 7.260 5.950 ;
      RECT 4.015 5.700 4.345 5.870 ;
      RECT 6.360 5.700 6.690 5.870 ;
      RECT 0.180 6.370 10.110 6.780 ;
    LAYER met1 ;
      RECT 0.180 0.180 10.520 0.235 ;
      RECT 0.180 0.235 5.150 0.535 ;
      RECT 5.550 0.235 10.520 0.535 ;
      RECT 0.180 0.535 10.520 0.590 ;
      RECT 0.180 0.590 0.590 3.275 ;
      RECT 10.110 0.590 10.520 6.370 ;
      RECT 4.035 1.015 4.325 1.335 ;
      RECT 6.380 1.015 6.670 1.335 ;
      RECT 3.395 1.475 3.655 2.640 ;
      RECT 3.830 1.475 4.090 2.640 ;
      RECT 4.265 1.475 4.525 2.640 ;
      RECT 4.785 1.475 5.045 2.640 ;
      RECT 5.220 1.475 5.480 2.640 ;
      RECT 5.655 1.475 5.915 2.640 ;
      RECT 6.175 1.475 6.435 2.640 ;
      RECT 6.610 1.475 6.870 2.640 ;
      RECT 7.045 1.475 7.305 2.640 ;
      RECT 4.990 2.780 5.715 3.100 ;
      RECT 0.180 3.275 10.110 3.685 ;
      RECT 0.180 3.685 0.590 6.370 ;
      RECT 4.990 3.860 5.715 4.180 ;
      RECT 3.395 4.320 3.655 5.485 ;
      RECT 3.830 4.320 4.090 5.485 ;
      RECT 4.265 4.320 4.525 5.485 ;
      RECT 4.785 4.320 5.045 5.485 ;
      RECT 5.220 4.320 5.480 5.485 ;
      RECT 5.655 4.320 5.915 5.485 ;
      RECT 6.175 4.320 6.435 5.485 ;
      RECT 6.610 4.320 6.870 5.485 ;
      RECT 7.045 4.320 7.305 5.485 ;
      RECT 4.035 5.625 4.325 5.945 ;
      RECT 6.380 5.625 6.670 5.945 ;
      RECT 0.180 6.370 10.520 6.425 ;
      RECT 0.180 6.425 5.150 6.725 ;
      RECT 5.550 6.425 10.520 6.725 ;
      RECT 0.180 6.725 10.520 6.780 ;
    LAYER met2 ;
      RECT 0.990 1.035 3.300 1.315 ;
      RECT 3.800 1.035 9.710 1.315 ;
      RECT 0.990 1.495 4.200 1.775 ;
      RECT 4.700 1.495 9.710 1.775 ;
      RECT 0.990 1.915 5.100 2.195 ;
      RECT 5.600 1.915 9.710 2.195 ;
      RECT 0.990 2.335 9.710 2.615 ;
      RECT 0.990 2.800 9.710 3.080 ;
      RECT 0.990 3.880 9.710 4.160 ;
      RECT 0.990 4.340 9.710 4.620 ;
      RECT 0.990 4.760 5.100 5.040 ;
      RECT 5.600 4.760 9.710 5.040 ;
      RECT 0.990 5.180 6.000 5.460 ;
      RECT 6.500 5.180 9.710 5.460 ;
      RECT 0.990 5.645 6.900 5.925 ;
      RECT 7.400 5.645 9.710 5.925 ;
    LAYER met3 ;
      RECT 0.990 0.990 1.360 4.205 ;
      RECT 1.660 1.450 2.030 4.665 ;
      RECT 2.330 1.870 2.700 5.085 ;
      RECT 8.000 1.870 8.370 5.085 ;
      RECT 8.670 2.290 9.040 5.505 ;
      RECT 9.340 2.755 9.710 5.970 ;
  END
END pair_pfet_w0425_l0155

END LIBRARY
