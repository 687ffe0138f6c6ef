# mirror_nfet_matched, written by tidegen from its geometry
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_nfet_matched
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_nfet_matched 0 0 ;
  SIZE 32.140 BY 19.670 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.375 1.375 3.875 1.655 ;
    END
  END G
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.275 8.165 4.775 8.445 ;
    END
  END D2
  PIN D3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.175 7.745 5.675 8.025 ;
    END
  END D3
  PIN D4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.075 8.585 6.575 8.865 ;
    END
  END D4
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.975 7.325 7.475 7.605 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 15.870 0.180 16.270 0.480 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 32.015 0.535 ;
      RECT 0.125 0.535 0.535 19.135 ;
      RECT 31.605 0.535 32.015 19.545 ;
      RECT 4.445 2.035 4.785 2.205 ;
      RECT 7.250 2.035 7.580 2.205 ;
      RECT 10.045 2.035 10.385 2.205 ;
      RECT 12.845 2.035 13.185 2.205 ;
      RECT 15.645 2.035 15.985 2.205 ;
      RECT 18.445 2.035 18.785 2.205 ;
      RECT 21.245 2.035 21.585 2.205 ;
      RECT 24.045 2.035 24.385 2.205 ;
      RECT 26.845 2.035 27.185 2.205 ;
      RECT 29.645 2.035 29.985 2.205 ;
      RECT 3.390 2.590 3.560 6.320 ;
      RECT 5.670 2.590 5.840 6.320 ;
      RECT 6.190 2.590 6.360 6.320 ;
      RECT 8.470 2.590 8.640 6.320 ;
      RECT 8.990 2.590 9.160 6.320 ;
      RECT 11.270 2.590 11.440 6.320 ;
      RECT 11.790 2.590 11.960 6.320 ;
      RECT 14.070 2.590 14.240 6.320 ;
      RECT 14.590 2.590 14.760 6.320 ;
      RECT 16.870 2.590 17.040 6.320 ;
      RECT 17.390 2.590 17.560 6.320 ;
      RECT 19.670 2.590 19.840 6.320 ;
      RECT 20.190 2.590 20.360 6.320 ;
      RECT 22.470 2.590 22.640 6.320 ;
      RECT 22.990 2.590 23.160 6.320 ;
      RECT 25.270 2.590 25.440 6.320 ;
      RECT 25.790 2.590 25.960 6.320 ;
      RECT 28.070 2.590 28.240 6.320 ;
      RECT 28.590 2.590 28.760 6.320 ;
      RECT 30.870 2.590 31.040 6.320 ;
      RECT 3.350 9.625 31.080 10.035 ;
      RECT 4.445 11.465 4.785 11.635 ;
      RECT 7.250 11.465 7.580 11.635 ;
      RECT 10.045 11.465 10.385 11.635 ;
      RECT 12.845 11.465 13.185 11.635 ;
      RECT 15.645 11.465 15.985 11.635 ;
      RECT 18.445 11.465 18.785 11.635 ;
      RECT 21.245 11.465 21.585 11.635 ;
      RECT 24.045 11.465 24.385 11.635 ;
      RECT 26.845 11.465 27.185 11.635 ;
      RECT 29.645 11.465 29.985 11.635 ;
      RECT 3.390 12.020 3.560 15.750 ;
      RECT 5.670 12.020 5.840 15.750 ;
      RECT 6.190 12.020 6.360 15.750 ;
      RECT 8.470 12.020 8.640 15.750 ;
      RECT 8.990 12.020 9.160 15.750 ;
      RECT 11.270 12.020 11.440 15.750 ;
      RECT 11.790 12.020 11.960 15.750 ;
      RECT 14.070 12.020 14.240 15.750 ;
      RECT 14.590 12.020 14.760 15.750 ;
      RECT 16.870 12.020 17.040 15.750 ;
      RECT 17.390 12.020 17.560 15.750 ;
      RECT 19.670 12.020 19.840 15.750 ;
      RECT 20.190 12.020 20.360 15.750 ;
      RECT 22.470 12.020 22.640 15.750 ;
      RECT 22.990 12.020 23.160 15.750 ;
      RECT 25.270 12.020 25.440 15.750 ;
      RECT 25.790 12.020 25.960 15.750 ;
      RECT 28.070 12.020 28.240 15.750 ;
      RECT 28.590 12.020 28.760 15.750 ;
      RECT 30.870 12.020 31.040 15.750 ;
      RECT 0.125 19.135 31.605 19.545 ;
    LAYER met1 ;
      RECT 0.125 0.125 32.015 0.180 ;
      RECT 0.125 0.180 15.870 0.480 ;
      RECT 16.270 0.180 32.015 0.480 ;
      RECT 0.125 0.480 32.015 0.535 ;
      RECT 0.125 0.535 0.535 19.135 ;
      RECT 31.605 0.535 32.015 19.545 ;
      RECT 4.485 0.935 4.745 2.005 ;
      RECT 29.685 0.935 29.945 2.005 ;
      RECT 2.645 1.355 2.905 17.895 ;
      RECT 7.285 1.355 7.545 2.005 ;
      RECT 10.085 1.355 10.345 2.005 ;
      RECT 12.885 1.355 13.145 2.005 ;
      RECT 15.685 1.355 15.945 2.005 ;
      RECT 18.485 1.355 18.745 2.005 ;
      RECT 21.285 1.355 21.545 2.005 ;
      RECT 24.085 1.355 24.345 2.005 ;
      RECT 26.885 1.355 27.145 2.005 ;
      RECT 4.425 2.005 4.805 2.235 ;
      RECT 7.225 2.005 7.605 2.235 ;
      RECT 10.025 2.005 10.405 2.235 ;
      RECT 12.825 2.005 13.205 2.235 ;
      RECT 15.625 2.005 16.005 2.235 ;
      RECT 18.425 2.005 18.805 2.235 ;
      RECT 21.225 2.005 21.605 2.235 ;
      RECT 24.025 2.005 24.405 2.235 ;
      RECT 26.825 2.005 27.205 2.235 ;
      RECT 29.625 2.005 30.005 2.235 ;
      RECT 3.345 2.690 3.605 7.205 ;
      RECT 5.625 2.690 5.885 7.205 ;
      RECT 6.145 2.690 6.405 7.625 ;
      RECT 8.425 2.690 8.685 8.045 ;
      RECT 8.945 2.690 9.205 7.625 ;
      RECT 11.225 2.690 11.485 8.465 ;
      RECT 11.745 2.690 12.005 7.625 ;
      RECT 14.025 2.690 14.285 8.885 ;
      RECT 14.545 2.690 14.805 7.625 ;
      RECT 16.825 2.690 17.085 8.885 ;
      RECT 17.345 2.690 17.605 7.625 ;
      RECT 19.625 2.690 19.885 8.045 ;
      RECT 20.145 2.690 20.405 7.625 ;
      RECT 22.425 2.690 22.685 9.305 ;
      RECT 22.945 2.690 23.205 7.625 ;
      RECT 25.225 2.690 25.485 8.885 ;
      RECT 25.745 2.690 26.005 7.625 ;
      RECT 28.025 2.690 28.285 8.885 ;
      RECT 28.545 2.690 28.805 7.205 ;
      RECT 30.825 2.690 31.085 7.205 ;
      RECT 2.225 7.305 2.485 17.055 ;
      RECT 1.805 7.725 2.065 18.315 ;
      RECT 1.385 8.145 1.645 18.735 ;
      RECT 0.965 8.565 1.225 17.475 ;
      RECT 3.350 9.625 31.605 10.035 ;
      RECT 4.485 10.365 4.745 11.435 ;
      RECT 29.685 10.365 29.945 11.435 ;
      RECT 7.285 10.785 7.545 11.435 ;
      RECT 10.085 10.785 10.345 11.435 ;
      RECT 12.885 10.785 13.145 11.435 ;
      RECT 15.685 10.785 15.945 11.435 ;
      RECT 18.485 10.785 18.745 11.435 ;
      RECT 21.285 10.785 21.545 11.435 ;
      RECT 24.085 10.785 24.345 11.435 ;
      RECT 26.885 10.785 27.145 11.435 ;
      RECT 4.425 11.435 4.805 11.665 ;
      RECT 7.225 11.435 7.605 11.665 ;
      RECT 10.025 11.435 10.405 11.665 ;
      RECT 12.825 11.435 13.205 11.665 ;
      RECT 15.625 11.435 16.005 11.665 ;
      RECT 18.425 11.435 18.805 11.665 ;
      RECT 21.225 11.435 21.605 11.665 ;
      RECT 24.025 11.435 24.405 11.665 ;
      RECT 26.825 11.435 27.205 11.665 ;
      RECT 29.625 11.435 30.005 11.665 ;
      RECT 3.345 12.120 3.605 16.635 ;
      RECT 5.625 12.120 5.885 16.635 ;
      RECT 6.145 12.120 6.405 17.055 ;
      RECT 8.425 12.120 8.685 17.475 ;
      RECT 8.945 12.120 9.205 17.055 ;
      RECT 11.225 12.120 11.485 17.475 ;
      RECT 11.745 12.120 12.005 17.055 ;
      RECT 14.025 12.120 14.285 17.895 ;
      RECT 14.545 12.120 14.805 17.055 ;
      RECT 16.825 12.120 17.085 18.315 ;
      RECT 17.345 12.120 17.605 17.055 ;
      RECT 19.625 12.120 19.885 17.475 ;
      RECT 20.145 12.120 20.405 17.055 ;
      RECT 22.425 12.120 22.685 17.475 ;
      RECT 22.945 12.120 23.205 17.055 ;
      RECT 25.225 12.120 25.485 18.735 ;
      RECT 25.745 12.120 26.005 17.055 ;
      RECT 28.025 12.120 28.285 18.315 ;
      RECT 28.545 12.120 28.805 16.635 ;
      RECT 30.825 12.120 31.085 16.635 ;
      RECT 0.125 19.135 31.605 19.545 ;
    LAYER met2 ;
      RECT 0.130 0.955 31.080 1.235 ;
      RECT 2.575 1.375 3.375 1.655 ;
      RECT 3.875 1.375 31.080 1.655 ;
      RECT 0.130 6.905 31.080 7.185 ;
      RECT 31.080 6.915 31.115 7.175 ;
      RECT 2.155 7.325 6.975 7.605 ;
      RECT 7.475 7.325 31.080 7.605 ;
      RECT 1.735 7.745 5.175 8.025 ;
      RECT 5.675 7.745 31.080 8.025 ;
      RECT 1.315 8.165 4.275 8.445 ;
      RECT 4.775 8.165 31.080 8.445 ;
      RECT 0.895 8.585 6.075 8.865 ;
      RECT 6.575 8.585 31.080 8.865 ;
      RECT 2.575 9.005 31.080 9.285 ;
      RECT 0.130 10.385 31.080 10.665 ;
      RECT 2.575 10.805 31.080 11.085 ;
      RECT 0.130 16.335 31.080 16.615 ;
      RECT 31.080 16.345 31.115 16.605 ;
      RECT 2.155 16.755 31.080 17.035 ;
      RECT 0.895 17.175 31.080 17.455 ;
      RECT 2.575 17.595 31.080 17.875 ;
      RECT 1.735 18.015 31.080 18.295 ;
      RECT 1.315 18.435 31.080 18.715 ;
  END
END mirror_nfet_matched

END LIBRARY
