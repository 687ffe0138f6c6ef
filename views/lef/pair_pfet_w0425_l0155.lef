# pair_pfet_w0425_l0155, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_pfet_w0425_l0155
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_pfet_w0425_l0155 0 0 ;
  SIZE 10.700 BY 6.970 ;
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
        RECT 6.000 5.190 6.500 5.470 ;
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
        RECT 6.900 5.655 7.400 5.935 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.100 1.915 5.600 2.195 ;
      LAYER met2 ;
        RECT 5.100 4.770 5.600 5.050 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 5.150 0.235 5.550 0.535 ;
      LAYER met1 ;
        RECT 5.150 6.435 5.550 6.735 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 10.520 0.590 ;
      RECT 0.180 0.590 0.590 6.380 ;
      RECT 10.110 0.590 10.520 6.790 ;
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
      RECT 0.990 3.280 9.710 3.690 ;
      RECT 3.440 3.865 3.770 4.195 ;
      RECT 6.930 3.865 7.260 4.195 ;
      RECT 4.970 3.945 5.735 4.115 ;
      RECT 3.440 4.195 3.610 5.630 ;
      RECT 7.090 4.195 7.260 5.630 ;
      RECT 3.875 4.745 4.045 5.075 ;
      RECT 4.310 4.745 4.480 5.075 ;
      RECT 4.830 4.745 5.000 5.075 ;
      RECT 5.265 4.745 5.435 5.075 ;
      RECT 5.700 4.745 5.870 5.075 ;
      RECT 6.220 4.745 6.390 5.075 ;
      RECT 6.655 4.745 6.825 5.075 ;
      RECT 3.440 5.630 3.770 5.960 ;
      RECT 6.930 5.630 7.260 5.960 ;
      RECT 4.015 5.710 4.345 5.880 ;
      RECT 6.360 5.710 6.690 5.880 ;
      RECT 0.180 6.380 10.110 6.790 ;
    LAYER met1 ;
      RECT 0.180 0.180 10.520 0.235 ;
      RECT 0.180 0.235 5.150 0.535 ;
      RECT 5.550 0.235 10.520 0.535 ;
      RECT 0.180 0.535 10.520 0.590 ;
      RECT 0.180 0.590 0.590 3.280 ;
      RECT 10.110 0.590 10.520 6.380 ;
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
      RECT 0.180 3.280 10.110 3.690 ;
      RECT 0.180 3.690 0.590 6.380 ;
      RECT 4.990 3.870 5.715 4.190 ;
      RECT 3.395 4.330 3.655 5.495 ;
      RECT 3.830 4.330 4.090 5.495 ;
      RECT 4.265 4.330 4.525 5.495 ;
      RECT 4.785 4.330 5.045 5.495 ;
      RECT 5.220 4.330 5.480 5.495 ;
      RECT 5.655 4.330 5.915 5.495 ;
      RECT 6.175 4.330 6.435 5.495 ;
      RECT 6.610 4.330 6.870 5.495 ;
      RECT 7.045 4.330 7.305 5.495 ;
      RECT 4.035 5.635 4.325 5.955 ;
      RECT 6.380 5.635 6.670 5.955 ;
      RECT 0.180 6.380 10.520 6.435 ;
      RECT 0.180 6.435 5.150 6.735 ;
      RECT 5.550 6.435 10.520 6.735 ;
      RECT 0.180 6.735 10.520 6.790 ;
    LAYER met2 ;
      RECT 0.990 1.035 3.300 1.315 ;
      RECT 3.800 1.035 9.710 1.315 ;
      RECT 0.990 1.495 4.200 1.775 ;
      RECT 4.700 1.495 9.710 1.775 ;
      RECT 0.990 1.915 5.100 2.195 ;
      RECT 5.600 1.915 9.710 2.195 ;
      RECT 0.990 2.335 9.710 2.615 ;
      RECT 0.990 2.800 9.710 3.080 ;
      RECT 0.990 3.890 9.710 4.170 ;
      RECT 0.990 4.350 9.710 4.630 ;
      RECT 0.990 4.770 5.100 5.050 ;
      RECT 5.600 4.770 9.710 5.050 ;
      RECT 0.990 5.190 6.000 5.470 ;
      RECT 6.500 5.190 9.710 5.470 ;
      RECT 0.990 5.655 6.900 5.935 ;
      RECT 7.400 5.655 9.710 5.935 ;
    LAYER met3 ;
      RECT 0.990 0.990 1.360 4.215 ;
      RECT 1.660 1.450 2.030 4.675 ;
      RECT 2.330 1.870 2.700 5.095 ;
      RECT 8.000 1.870 8.370 5.095 ;
      RECT 8.670 2.290 9.040 5.515 ;
      RECT 9.340 2.755 9.710 5.980 ;
  END
END pair_pfet_w0425_l0155

END LIBRARY
