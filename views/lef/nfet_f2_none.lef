# nfet_f2_none, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nfet_f2_none
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nfet_f2_none 0 0 ;
  SIZE 4.610 BY 5.140 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.175 3.905 1.675 4.185 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.075 0.955 2.575 1.235 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.975 3.485 3.475 3.765 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 2.105 0.180 2.505 0.480 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 4.485 0.535 ;
      RECT 1.235 1.615 1.995 1.785 ;
      RECT 2.615 1.615 3.375 1.785 ;
      RECT 1.100 2.030 1.270 3.040 ;
      RECT 1.530 2.030 1.700 3.040 ;
      RECT 1.960 2.030 2.130 3.040 ;
      RECT 2.480 2.030 2.650 3.040 ;
      RECT 2.910 2.030 3.080 3.040 ;
      RECT 3.340 2.030 3.510 3.040 ;
      RECT 0.125 4.605 4.485 5.015 ;
    LAYER met1 ;
      RECT 0.125 0.125 4.485 0.180 ;
      RECT 0.125 0.180 2.105 0.480 ;
      RECT 2.505 0.180 4.485 0.480 ;
      RECT 0.125 0.480 4.485 0.535 ;
      RECT 0.125 0.535 0.535 4.605 ;
      RECT 4.075 0.535 4.485 4.605 ;
      RECT 1.485 0.935 1.745 1.585 ;
      RECT 2.865 0.935 3.125 1.585 ;
      RECT 1.255 1.585 1.975 1.815 ;
      RECT 2.635 1.585 3.355 1.815 ;
      RECT 1.055 2.030 1.315 3.785 ;
      RECT 1.485 2.030 1.745 4.205 ;
      RECT 1.915 2.030 2.175 3.785 ;
      RECT 2.435 2.030 2.695 3.785 ;
      RECT 2.865 2.030 3.125 4.205 ;
      RECT 3.295 2.030 3.555 3.785 ;
      RECT 0.125 4.605 4.485 5.015 ;
    LAYER met2 ;
      RECT 1.060 0.955 2.075 1.235 ;
      RECT 2.575 0.955 3.550 1.235 ;
      RECT 1.060 3.485 2.975 3.765 ;
      RECT 3.475 3.485 3.550 3.765 ;
      RECT 1.025 3.495 1.060 3.755 ;
      RECT 3.550 3.495 3.585 3.755 ;
      RECT 1.060 3.905 1.175 4.185 ;
      RECT 1.675 3.905 3.550 4.185 ;
  END
END nfet_f2_none

END LIBRARY
