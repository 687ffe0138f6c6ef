# nfet_w042_l018_upper_pins, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nfet_w042_l018_upper_pins
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nfet_w042_l018_upper_pins 0 0 ;
  SIZE 5.615 BY 5.245 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.175 3.815 1.675 4.315 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.735 1.615 3.915 2.795 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.130 3.480 4.630 3.980 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 2.215 0.000 3.395 1.180 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.810 5.490 1.220 ;
      RECT 0.125 1.220 0.535 4.710 ;
      RECT 5.080 1.220 5.490 5.120 ;
      RECT 1.250 2.300 2.500 2.470 ;
      RECT 1.100 2.765 1.270 3.095 ;
      RECT 1.560 2.765 1.730 3.095 ;
      RECT 2.020 2.765 2.190 3.095 ;
      RECT 2.480 2.765 2.650 3.095 ;
      RECT 0.125 4.710 5.080 5.120 ;
    LAYER met1 ;
      RECT 0.125 0.810 5.490 1.220 ;
      RECT 0.125 1.220 0.535 4.710 ;
      RECT 5.080 1.220 5.490 5.120 ;
      RECT 1.745 1.620 2.005 2.270 ;
      RECT 1.270 2.270 2.480 2.500 ;
      RECT 1.055 2.785 1.315 3.890 ;
      RECT 1.515 2.785 1.775 4.310 ;
      RECT 1.975 2.785 2.235 3.890 ;
      RECT 2.435 2.785 2.695 4.310 ;
      RECT 0.125 4.710 5.080 5.120 ;
    LAYER met2 ;
      RECT 2.555 0.875 3.055 1.155 ;
      RECT 1.060 1.640 3.575 1.920 ;
      RECT 1.060 3.590 4.630 3.870 ;
      RECT 1.025 3.600 1.060 3.860 ;
      RECT 1.060 4.010 2.690 4.290 ;
      RECT 2.690 4.020 2.725 4.280 ;
    LAYER met3 ;
      RECT 2.555 0.680 3.055 1.180 ;
      RECT 3.075 1.615 3.575 2.115 ;
  END
END nfet_w042_l018_upper_pins

END LIBRARY
