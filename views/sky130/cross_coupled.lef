# cross_coupled on sky130: abstract of the built layout (zapshift views); SIZE = drawn boundary, pins = labelled pin shapes, OBS = other metal
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cross_coupled
  CLASS BLOCK ;
  FOREIGN cross_coupled ;
  ORIGIN 0.210 0.420 ;
  SIZE 26.810 BY 13.420 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.750 1.455 2.010 1.570 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 20.385 5.760 25.665 6.335 ;
    END
  END OUT
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.395 0.420 1.125 0.720 ;
    END
  END VDDL
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.245 12.245 26.225 12.805 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT -0.085 -0.280 26.325 0.280 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.395 0.485 1.015 0.655 ;
      RECT 1.705 0.400 1.875 1.200 ;
      RECT 2.145 0.400 2.315 1.200 ;
      RECT 1.845 1.370 2.175 1.540 ;
      RECT 0.455 0.905 0.625 2.525 ;
      RECT 0.895 0.905 1.065 2.525 ;
      RECT 0.595 2.740 0.925 2.910 ;
      RECT -0.085 -0.085 2.815 0.085 ;
      RECT -0.085 0.085 0.085 3.145 ;
      RECT 2.645 0.085 2.815 3.145 ;
      RECT -0.085 3.145 2.815 3.315 ;
      RECT 3.805 2.125 3.975 4.885 ;
      RECT 4.595 2.125 4.765 4.885 ;
      RECT 5.185 2.125 5.355 4.885 ;
      RECT 5.975 2.125 6.145 4.885 ;
      RECT 6.665 4.425 6.835 4.885 ;
      RECT 7.455 4.425 7.625 4.885 ;
      RECT 8.045 4.425 8.215 4.885 ;
      RECT 8.835 4.425 9.005 4.885 ;
      RECT 9.425 3.365 9.595 4.885 ;
      RECT 10.215 3.365 10.385 4.885 ;
      RECT 10.805 1.035 10.975 4.885 ;
      RECT 11.595 1.035 11.765 4.885 ;
      RECT 12.385 1.035 12.555 4.885 ;
      RECT 18.325 0.495 18.495 4.885 ;
      RECT 19.115 0.495 19.285 4.885 ;
      RECT 19.905 0.495 20.075 4.885 ;
      RECT 20.695 0.495 20.865 4.885 ;
      RECT 21.485 0.495 21.655 4.885 ;
      RECT 22.275 0.495 22.445 4.885 ;
      RECT 23.065 0.495 23.235 4.885 ;
      RECT 23.855 0.495 24.025 4.885 ;
      RECT 24.645 0.495 24.815 4.885 ;
      RECT 25.435 0.495 25.605 4.885 ;
      RECT 4.035 5.055 4.535 5.225 ;
      RECT 5.415 5.055 5.915 5.225 ;
      RECT 6.895 5.055 7.395 5.225 ;
      RECT 8.275 5.055 8.775 5.225 ;
      RECT 9.655 5.055 10.155 5.225 ;
      RECT 11.035 5.055 12.325 5.225 ;
      RECT 18.555 5.055 25.375 5.225 ;
      RECT 3.145 -0.085 26.265 0.085 ;
      RECT 3.145 0.085 3.315 5.520 ;
      RECT 26.095 0.085 26.265 5.520 ;
      RECT 3.145 5.520 26.265 5.690 ;
      RECT 1.095 6.990 2.095 7.160 ;
      RECT 2.975 6.990 3.975 7.160 ;
      RECT 4.855 6.990 5.355 7.160 ;
      RECT 7.305 6.990 7.805 7.160 ;
      RECT 8.685 6.990 9.185 7.160 ;
      RECT 10.065 6.990 11.355 7.160 ;
      RECT 12.235 6.990 25.375 7.160 ;
      RECT 4.625 7.375 4.795 7.835 ;
      RECT 5.415 7.375 5.585 7.835 ;
      RECT 7.075 7.375 7.245 7.835 ;
      RECT 7.865 7.375 8.035 7.835 ;
      RECT 0.865 7.375 1.035 8.185 ;
      RECT 2.155 7.375 2.325 8.185 ;
      RECT 2.745 7.375 2.915 8.185 ;
      RECT 4.035 7.375 4.205 8.185 ;
      RECT 8.455 7.375 8.625 10.565 ;
      RECT 9.245 7.375 9.415 10.565 ;
      RECT 9.835 7.375 10.005 11.255 ;
      RECT 10.625 7.375 10.795 11.255 ;
      RECT 11.415 7.375 11.585 11.255 ;
      RECT 12.005 7.375 12.175 12.125 ;
      RECT 12.795 7.375 12.965 12.125 ;
      RECT 13.585 7.375 13.755 12.125 ;
      RECT 14.375 7.375 14.545 12.125 ;
      RECT 15.165 7.375 15.335 12.125 ;
      RECT 15.955 7.375 16.125 12.125 ;
      RECT 16.745 7.375 16.915 12.125 ;
      RECT 17.535 7.375 17.705 12.125 ;
      RECT 18.325 7.375 18.495 12.125 ;
      RECT 19.115 7.375 19.285 12.125 ;
      RECT 19.905 7.375 20.075 12.125 ;
      RECT 20.695 7.375 20.865 12.125 ;
      RECT 21.485 7.375 21.655 12.125 ;
      RECT 22.275 7.375 22.445 12.125 ;
      RECT 23.065 7.375 23.235 12.125 ;
      RECT 23.855 7.375 24.025 12.125 ;
      RECT 24.645 7.375 24.815 12.125 ;
      RECT 25.435 7.375 25.605 12.125 ;
      RECT 0.305 6.570 26.165 6.740 ;
      RECT 0.305 6.740 0.475 12.440 ;
      RECT 25.995 6.740 26.165 12.440 ;
      RECT 0.305 12.440 26.165 12.610 ;
    LAYER met1 ;
      RECT 1.675 0.280 1.905 1.180 ;
      POLYGON 2.115 0.420 2.115 0.860 2.100 0.860 2.100 1.180 2.360 1.180 2.360 0.860 2.345 0.860 2.345 0.420 ;
      RECT 0.425 0.720 0.655 2.505 ;
      POLYGON 0.865 0.925 0.865 2.185 0.850 2.185 0.850 2.505 1.110 2.505 1.110 2.185 1.095 2.185 1.095 0.925 ;
      RECT 3.775 0.280 4.005 4.865 ;
      POLYGON 4.565 2.145 4.565 4.545 4.550 4.545 4.550 4.865 4.810 4.865 4.810 4.545 4.795 4.545 4.795 2.145 ;
      RECT 5.155 0.280 5.385 4.865 ;
      POLYGON 5.945 2.145 5.945 4.545 5.930 4.545 5.930 4.865 6.190 4.865 6.190 4.545 6.175 4.545 6.175 2.145 ;
      RECT 6.635 0.280 6.865 4.865 ;
      RECT 7.425 0.280 7.655 4.865 ;
      RECT 8.015 0.280 8.245 4.865 ;
      POLYGON 8.805 4.445 8.805 4.545 8.790 4.545 8.790 4.865 9.050 4.865 9.050 4.545 9.035 4.545 9.035 4.445 ;
      RECT 9.395 0.280 9.625 4.865 ;
      POLYGON 10.185 3.385 10.185 4.545 10.170 4.545 10.170 4.865 10.430 4.865 10.430 4.545 10.415 4.545 10.415 3.385 ;
      RECT 10.775 0.280 11.005 4.865 ;
      POLYGON 11.565 1.055 11.565 4.545 11.550 4.545 11.550 4.865 11.810 4.865 11.810 4.545 11.795 4.545 11.795 1.055 ;
      RECT 12.355 0.280 12.585 4.865 ;
      RECT 18.295 0.280 18.525 4.865 ;
      RECT 19.040 0.515 19.360 4.865 ;
      RECT 19.875 0.280 20.105 4.865 ;
      RECT 21.455 0.280 21.685 4.865 ;
      RECT 23.035 0.280 23.265 4.865 ;
      RECT 24.615 0.280 24.845 4.865 ;
      POLYGON 5.405 5.025 5.405 5.455 5.665 5.455 5.665 5.255 5.925 5.255 5.925 5.025 ;
      POLYGON 9.645 5.025 9.645 5.455 9.905 5.455 9.905 5.255 10.165 5.255 10.165 5.025 ;
      POLYGON 20.620 0.515 20.620 4.865 20.665 4.865 20.665 5.145 20.385 5.145 20.385 5.760 25.665 5.760 25.665 5.145 25.635 5.145 25.635 4.865 25.680 4.865 25.680 0.515 25.360 0.515 25.360 4.865 25.405 4.865 25.405 5.145 24.055 5.145 24.055 4.865 24.100 4.865 24.100 0.515 23.780 0.515 23.780 4.865 23.825 4.865 23.825 5.145 22.475 5.145 22.475 4.865 22.520 4.865 22.520 0.515 22.200 0.515 22.200 4.865 22.245 4.865 22.245 5.145 20.895 5.145 20.895 4.865 20.940 4.865 20.940 0.515 ;
      POLYGON 0.500 2.710 0.500 5.895 0.760 5.895 0.760 2.940 1.020 2.940 1.020 2.710 ;
      POLYGON 1.750 1.340 1.750 1.455 2.010 1.455 2.010 1.570 1.750 1.570 1.750 5.895 2.010 5.895 2.010 1.570 2.270 1.570 2.270 1.340 ;
      POLYGON 4.025 5.025 4.025 5.895 4.285 5.895 4.285 5.255 4.545 5.255 4.545 5.025 ;
      POLYGON 11.055 5.025 11.055 5.895 11.315 5.895 11.315 5.255 12.305 5.255 12.305 5.025 ;
      POLYGON 6.885 5.025 6.885 6.335 7.145 6.335 7.145 5.255 7.405 5.255 7.405 5.025 ;
      POLYGON 18.575 5.025 18.575 6.335 18.835 6.335 18.835 5.255 19.825 5.255 19.825 5.025 ;
      POLYGON 8.265 5.025 8.265 6.775 8.525 6.775 8.525 5.255 8.785 5.255 8.785 5.025 ;
      POLYGON 1.115 6.455 1.115 7.190 2.075 7.190 2.075 6.960 1.375 6.960 1.375 6.455 ;
      POLYGON 2.995 6.015 2.995 7.190 3.955 7.190 3.955 6.960 3.255 6.960 3.255 6.015 ;
      POLYGON 4.845 6.015 4.845 7.190 5.365 7.190 5.365 6.960 5.105 6.960 5.105 6.015 ;
      POLYGON 7.295 6.455 7.295 7.190 7.815 7.190 7.815 6.960 7.555 6.960 7.555 6.455 ;
      POLYGON 8.925 5.135 8.925 6.960 8.675 6.960 8.675 7.190 9.195 7.190 9.195 6.960 9.185 6.960 9.185 5.135 ;
      POLYGON 10.085 5.575 10.085 7.190 11.335 7.190 11.335 6.960 10.345 6.960 10.345 5.575 ;
      POLYGON 12.255 6.015 12.255 7.190 19.825 7.190 19.825 6.960 12.515 6.960 12.515 6.015 ;
      POLYGON 7.820 7.395 7.820 7.715 7.835 7.715 7.835 7.815 8.065 7.815 8.065 7.715 8.080 7.715 8.080 7.395 ;
      POLYGON 2.110 7.395 2.110 7.715 2.125 7.715 2.125 8.165 2.355 8.165 2.355 7.715 2.370 7.715 2.370 7.395 ;
      POLYGON 3.990 7.395 3.990 7.715 4.005 7.715 4.005 8.165 4.235 8.165 4.235 7.715 4.250 7.715 4.250 7.395 ;
      POLYGON 9.200 7.395 9.200 7.715 9.215 7.715 9.215 10.545 9.445 10.545 9.445 7.715 9.460 7.715 9.460 7.395 ;
      POLYGON 10.580 7.395 10.580 7.715 10.595 7.715 10.595 11.235 10.825 11.235 10.825 7.715 10.840 7.715 10.840 7.395 ;
      RECT 12.720 7.395 13.040 12.105 ;
      RECT 14.300 7.395 14.620 12.105 ;
      RECT 15.880 7.395 16.200 12.105 ;
      RECT 17.460 7.395 17.780 12.105 ;
      RECT 19.040 7.395 19.360 12.105 ;
      POLYGON 20.385 6.335 20.385 7.115 20.665 7.115 20.665 7.395 20.620 7.395 20.620 12.105 20.940 12.105 20.940 7.395 20.895 7.395 20.895 7.115 22.245 7.115 22.245 7.395 22.200 7.395 22.200 12.105 22.520 12.105 22.520 7.395 22.475 7.395 22.475 7.115 23.825 7.115 23.825 7.395 23.780 7.395 23.780 12.105 24.100 12.105 24.100 7.395 24.055 7.395 24.055 7.115 25.405 7.115 25.405 7.395 25.360 7.395 25.360 12.105 25.680 12.105 25.680 7.395 25.635 7.395 25.635 7.115 25.665 7.115 25.665 6.335 ;
      RECT 0.835 7.395 1.065 12.245 ;
      RECT 2.715 7.395 2.945 12.245 ;
      RECT 4.595 7.395 4.825 12.245 ;
      RECT 5.385 7.395 5.615 12.245 ;
      RECT 7.045 7.395 7.275 12.245 ;
      RECT 8.425 7.395 8.655 12.245 ;
      RECT 9.805 7.395 10.035 12.245 ;
      RECT 11.385 7.395 11.615 12.245 ;
      RECT 11.975 7.395 12.205 12.245 ;
      RECT 13.555 7.395 13.785 12.245 ;
      RECT 15.135 7.395 15.365 12.245 ;
      RECT 16.715 7.395 16.945 12.245 ;
      RECT 18.295 7.395 18.525 12.245 ;
      RECT 19.875 7.395 20.105 12.245 ;
      RECT 21.455 7.395 21.685 12.245 ;
      RECT 23.035 7.395 23.265 12.245 ;
      RECT 24.615 7.395 24.845 12.245 ;
    LAYER met2 ;
      RECT 1.630 0.870 2.390 1.170 ;
      RECT 0.380 2.195 1.140 2.495 ;
      RECT 3.730 4.555 4.840 4.855 ;
      RECT 5.110 4.555 6.220 4.855 ;
      RECT 7.970 4.555 9.080 4.855 ;
      RECT 9.350 4.555 10.460 4.855 ;
      RECT 10.730 4.555 12.630 4.855 ;
      RECT 0.200 5.145 6.125 5.445 ;
      RECT 6.820 5.145 10.365 5.445 ;
      RECT 0.300 5.585 4.745 5.885 ;
      RECT 8.200 5.585 12.505 5.885 ;
      RECT 0.610 6.025 7.605 6.325 ;
      RECT 9.580 6.025 20.025 6.325 ;
      RECT 0.915 6.465 8.985 6.765 ;
      RECT 0.790 7.405 2.400 7.705 ;
      RECT 2.670 7.405 4.280 7.705 ;
      RECT 7.000 7.405 8.110 7.705 ;
      RECT 8.380 7.405 9.490 7.705 ;
      RECT 9.760 7.405 11.660 7.705 ;
      POLYGON 18.265 0.515 18.265 4.865 20.385 4.865 20.385 7.395 11.945 7.395 11.945 12.105 25.665 12.105 25.665 0.515 ;
    LAYER met3 ;
      RECT 0.400 2.180 0.730 5.460 ;
      RECT 1.650 0.855 1.980 5.460 ;
      RECT 7.990 4.540 8.320 5.460 ;
      RECT 9.370 4.540 9.700 5.900 ;
      RECT 3.750 4.540 4.080 6.340 ;
      RECT 10.750 4.540 11.080 6.340 ;
      RECT 5.130 4.540 5.460 6.780 ;
      RECT 0.810 6.010 1.140 7.720 ;
      RECT 2.690 6.450 3.020 7.720 ;
      RECT 7.020 5.130 7.350 7.720 ;
      RECT 8.620 5.570 8.950 7.720 ;
      RECT 10.000 6.010 10.330 7.720 ;
  END
END cross_coupled

END LIBRARY
