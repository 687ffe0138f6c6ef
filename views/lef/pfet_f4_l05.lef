# pfet_f4_l05, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pfet_f4_l05
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pfet_f4_l05 0 0 ;
  SIZE 5.600 BY 5.750 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.230 4.265 1.730 4.765 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.945 0.985 3.125 2.165 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.185 4.040 3.685 4.320 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 2.550 0.245 3.050 0.525 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 5.420 0.590 ;
      RECT 0.180 0.590 0.590 5.160 ;
      RECT 5.010 0.590 5.420 5.570 ;
      RECT 1.465 1.670 4.135 1.840 ;
      RECT 1.155 2.165 1.325 3.515 ;
      RECT 1.935 2.165 2.105 3.515 ;
      RECT 2.715 2.165 2.885 3.515 ;
      RECT 3.495 2.165 3.665 3.515 ;
      RECT 4.275 2.165 4.445 3.515 ;
      RECT 0.180 5.160 5.010 5.570 ;
    LAYER met1 ;
      RECT 0.180 0.180 5.420 0.590 ;
      RECT 0.180 0.590 0.590 5.160 ;
      RECT 5.010 0.590 5.420 5.570 ;
      RECT 2.670 0.990 2.930 1.640 ;
      RECT 1.485 1.640 4.115 1.870 ;
      RECT 1.110 2.155 1.370 4.340 ;
      RECT 1.890 2.155 2.150 4.760 ;
      RECT 2.670 2.155 2.930 4.340 ;
      RECT 3.450 2.155 3.710 4.760 ;
      RECT 4.230 2.155 4.490 4.340 ;
      RECT 0.180 5.160 5.010 5.570 ;
    LAYER met2 ;
      RECT 1.115 1.010 4.485 1.290 ;
      RECT 1.115 4.040 3.185 4.320 ;
      RECT 3.685 4.040 4.485 4.320 ;
      RECT 1.080 4.050 1.115 4.310 ;
      RECT 4.485 4.050 4.520 4.310 ;
      RECT 1.115 4.460 4.485 4.740 ;
    LAYER met3 ;
      RECT 2.285 0.985 2.785 1.485 ;
  END
END pfet_f4_l05

END LIBRARY
