# pfet_f2_none, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pfet_f2_none
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pfet_f2_none 0 0 ;
  SIZE 4.850 BY 5.250 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.230 3.960 1.730 4.240 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.130 1.010 2.630 1.290 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.310 3.540 3.810 3.820 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 2.175 0.245 2.675 0.525 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 4.670 0.590 ;
      RECT 1.465 1.670 2.575 1.840 ;
      RECT 1.155 2.085 1.325 3.095 ;
      RECT 1.935 2.085 2.105 3.095 ;
      RECT 2.715 2.085 2.885 3.095 ;
      RECT 0.180 4.660 4.670 5.070 ;
    LAYER met1 ;
      RECT 0.180 0.180 4.670 0.590 ;
      RECT 0.180 0.590 0.590 4.660 ;
      RECT 4.260 0.590 4.670 5.070 ;
      RECT 1.890 0.990 2.150 1.640 ;
      RECT 1.485 1.640 2.555 1.870 ;
      RECT 1.110 2.085 1.370 3.840 ;
      RECT 1.890 2.085 2.150 4.260 ;
      RECT 2.670 2.085 2.930 3.840 ;
      RECT 0.180 4.660 4.260 5.070 ;
    LAYER met2 ;
      RECT 1.115 1.010 2.130 1.290 ;
      RECT 2.630 1.010 2.925 1.290 ;
      RECT 1.115 3.540 3.310 3.820 ;
      RECT 1.080 3.550 1.115 3.810 ;
      RECT 1.115 3.960 1.230 4.240 ;
      RECT 1.730 3.960 2.925 4.240 ;
  END
END pfet_f2_none

END LIBRARY
