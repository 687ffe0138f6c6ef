# nfet_w0425_l0155_ring, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nfet_w0425_l0155_ring
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nfet_w0425_l0155_ring 0 0 ;
  SIZE 5.385 BY 4.565 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.175 3.330 1.675 3.610 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.000 0.955 3.500 1.235 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.900 2.910 4.400 3.190 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 2.490 0.180 2.890 0.480 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 5.260 0.535 ;
      RECT 0.125 0.535 0.535 4.030 ;
      RECT 4.850 0.535 5.260 4.440 ;
      RECT 1.235 1.615 2.440 1.785 ;
      RECT 1.100 2.080 1.270 2.410 ;
      RECT 1.535 2.080 1.705 2.410 ;
      RECT 1.970 2.080 2.140 2.410 ;
      RECT 2.405 2.080 2.575 2.410 ;
      RECT 0.125 4.030 4.850 4.440 ;
    LAYER met1 ;
      RECT 0.125 0.125 5.260 0.180 ;
      RECT 0.125 0.180 2.490 0.480 ;
      RECT 2.890 0.180 5.260 0.480 ;
      RECT 0.125 0.480 5.260 0.535 ;
      RECT 0.125 0.535 0.535 4.030 ;
      RECT 4.850 0.535 5.260 4.440 ;
      RECT 1.710 0.935 1.970 1.585 ;
      RECT 1.255 1.585 2.420 1.815 ;
      RECT 1.055 2.100 1.315 3.210 ;
      RECT 1.490 2.100 1.750 3.630 ;
      RECT 1.925 2.100 2.185 3.210 ;
      RECT 2.360 2.100 2.620 3.630 ;
      RECT 0.125 4.030 4.850 4.440 ;
    LAYER met2 ;
      RECT 1.060 0.955 3.000 1.235 ;
      RECT 1.060 2.910 3.900 3.190 ;
      RECT 1.025 2.920 1.060 3.180 ;
      RECT 1.060 3.330 1.175 3.610 ;
      RECT 1.675 3.330 2.615 3.610 ;
      RECT 2.615 3.340 2.650 3.600 ;
  END
END nfet_w0425_l0155_ring

END LIBRARY
