# cross_coupled on sky130: abstract of the built layout (zapshift views); SIZE = drawn boundary, pins = labelled pin shapes, OBS = other metal
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cross_coupled
  CLASS BLOCK ;
  FOREIGN cross_coupled ;
  ORIGIN 0.210 0.420 ;
  SIZE 27.900 BY 12.150 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.900 1.535 2.160 1.650 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 21.475 4.910 26.755 5.485 ;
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
        RECT 0.245 10.975 27.315 11.535 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT -0.085 -0.280 27.415 0.280 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.395 0.485 1.015 0.655 ;
      RECT 1.705 0.400 1.875 1.280 ;
      RECT 2.445 0.400 2.615 1.280 ;
      RECT 1.935 1.450 2.385 1.620 ;
      RECT 0.455 0.905 0.625 2.385 ;
      RECT 0.895 0.905 1.065 2.385 ;
      RECT 0.595 2.600 0.925 2.770 ;
      RECT -0.085 -0.085 3.115 0.085 ;
      RECT -0.085 0.085 0.085 3.005 ;
      RECT 2.945 0.085 3.115 3.005 ;
      RECT -0.085 3.005 3.115 3.175 ;
      RECT 4.105 1.355 4.275 4.035 ;
      RECT 4.895 1.355 5.065 4.035 ;
      RECT 5.485 1.355 5.655 4.035 ;
      RECT 6.275 1.355 6.445 4.035 ;
      RECT 6.965 3.575 7.135 4.035 ;
      RECT 7.755 3.575 7.925 4.035 ;
      RECT 8.345 3.575 8.515 4.035 ;
      RECT 9.135 3.575 9.305 4.035 ;
      RECT 9.725 2.515 9.895 4.035 ;
      RECT 10.515 2.515 10.685 4.035 ;
      RECT 11.105 0.515 11.275 4.035 ;
      RECT 11.895 0.515 12.065 4.035 ;
      RECT 12.685 0.515 12.855 4.035 ;
      RECT 17.835 0.495 18.005 4.035 ;
      RECT 18.625 0.495 18.795 4.035 ;
      RECT 19.415 0.495 19.585 4.035 ;
      RECT 20.205 0.495 20.375 4.035 ;
      RECT 20.995 0.495 21.165 4.035 ;
      RECT 21.785 0.495 21.955 4.035 ;
      RECT 22.575 0.495 22.745 4.035 ;
      RECT 23.365 0.495 23.535 4.035 ;
      RECT 24.155 0.495 24.325 4.035 ;
      RECT 24.945 0.495 25.115 4.035 ;
      RECT 25.735 0.495 25.905 4.035 ;
      RECT 26.525 0.495 26.695 4.035 ;
      RECT 4.335 4.205 4.835 4.375 ;
      RECT 5.715 4.205 6.215 4.375 ;
      RECT 7.195 4.205 7.695 4.375 ;
      RECT 8.575 4.205 9.075 4.375 ;
      RECT 9.955 4.205 10.455 4.375 ;
      RECT 11.335 4.205 12.625 4.375 ;
      RECT 18.065 4.205 26.465 4.375 ;
      RECT 3.445 -0.085 27.355 0.085 ;
      RECT 3.445 0.085 3.615 4.670 ;
      RECT 27.185 0.085 27.355 4.670 ;
      RECT 3.445 4.670 27.355 4.840 ;
      RECT 1.095 6.140 2.095 6.310 ;
      RECT 2.975 6.140 3.975 6.310 ;
      RECT 4.855 6.140 5.355 6.310 ;
      RECT 7.605 6.140 8.105 6.310 ;
      RECT 8.985 6.140 9.485 6.310 ;
      RECT 10.365 6.140 11.655 6.310 ;
      RECT 12.535 6.140 26.465 6.310 ;
      RECT 4.625 6.525 4.795 6.985 ;
      RECT 5.415 6.525 5.585 6.985 ;
      RECT 7.375 6.525 7.545 6.985 ;
      RECT 8.165 6.525 8.335 6.985 ;
      RECT 0.865 6.525 1.035 7.275 ;
      RECT 2.155 6.525 2.325 7.275 ;
      RECT 2.745 6.525 2.915 7.275 ;
      RECT 4.035 6.525 4.205 7.275 ;
      RECT 8.755 6.525 8.925 9.465 ;
      RECT 9.545 6.525 9.715 9.465 ;
      RECT 10.135 6.525 10.305 10.245 ;
      RECT 10.925 6.525 11.095 10.245 ;
      RECT 11.715 6.525 11.885 10.245 ;
      RECT 12.305 6.525 12.475 10.855 ;
      RECT 13.095 6.525 13.265 10.855 ;
      RECT 13.885 6.525 14.055 10.855 ;
      RECT 14.675 6.525 14.845 10.855 ;
      RECT 15.465 6.525 15.635 10.855 ;
      RECT 16.255 6.525 16.425 10.855 ;
      RECT 17.045 6.525 17.215 10.855 ;
      RECT 17.835 6.525 18.005 10.855 ;
      RECT 18.625 6.525 18.795 10.855 ;
      RECT 19.415 6.525 19.585 10.855 ;
      RECT 20.205 6.525 20.375 10.855 ;
      RECT 20.995 6.525 21.165 10.855 ;
      RECT 21.785 6.525 21.955 10.855 ;
      RECT 22.575 6.525 22.745 10.855 ;
      RECT 23.365 6.525 23.535 10.855 ;
      RECT 24.155 6.525 24.325 10.855 ;
      RECT 24.945 6.525 25.115 10.855 ;
      RECT 25.735 6.525 25.905 10.855 ;
      RECT 26.525 6.525 26.695 10.855 ;
      RECT 0.305 5.720 27.255 5.890 ;
      RECT 0.305 5.890 0.475 11.170 ;
      RECT 27.085 5.890 27.255 11.170 ;
      RECT 0.305 11.170 27.255 11.340 ;
    LAYER met1 ;
      RECT 1.675 0.280 1.905 1.260 ;
      POLYGON 2.415 0.420 2.415 0.940 2.400 0.940 2.400 1.260 2.660 1.260 2.660 0.940 2.645 0.940 2.645 0.420 ;
      RECT 0.425 0.720 0.655 2.365 ;
      POLYGON 0.865 0.925 0.865 2.045 0.850 2.045 0.850 2.365 1.110 2.365 1.110 2.045 1.095 2.045 1.095 0.925 ;
      RECT 4.075 0.280 4.305 4.015 ;
      POLYGON 4.865 1.375 4.865 3.695 4.850 3.695 4.850 4.015 5.110 4.015 5.110 3.695 5.095 3.695 5.095 1.375 ;
      RECT 5.455 0.280 5.685 4.015 ;
      POLYGON 6.245 1.375 6.245 3.695 6.230 3.695 6.230 4.015 6.490 4.015 6.490 3.695 6.475 3.695 6.475 1.375 ;
      RECT 6.935 0.280 7.165 4.015 ;
      RECT 7.725 0.280 7.955 4.015 ;
      RECT 8.315 0.280 8.545 4.015 ;
      POLYGON 9.105 3.595 9.105 3.695 9.090 3.695 9.090 4.015 9.350 4.015 9.350 3.695 9.335 3.695 9.335 3.595 ;
      RECT 9.695 0.280 9.925 4.015 ;
      POLYGON 10.485 2.535 10.485 3.695 10.470 3.695 10.470 4.015 10.730 4.015 10.730 3.695 10.715 3.695 10.715 2.535 ;
      RECT 11.075 0.280 11.305 4.015 ;
      POLYGON 11.865 0.535 11.865 3.695 11.850 3.695 11.850 4.015 12.110 4.015 12.110 3.695 12.095 3.695 12.095 0.535 ;
      RECT 12.655 0.280 12.885 4.015 ;
      RECT 17.805 0.280 18.035 4.015 ;
      RECT 18.550 0.515 18.870 4.015 ;
      RECT 19.385 0.280 19.615 4.015 ;
      RECT 20.130 0.515 20.450 4.015 ;
      RECT 20.965 0.280 21.195 4.015 ;
      RECT 22.545 0.280 22.775 4.015 ;
      RECT 24.125 0.280 24.355 4.015 ;
      RECT 25.705 0.280 25.935 4.015 ;
      POLYGON 5.705 4.175 5.705 4.605 5.965 4.605 5.965 4.405 6.225 4.405 6.225 4.175 ;
      POLYGON 9.945 4.175 9.945 4.605 10.205 4.605 10.205 4.405 10.465 4.405 10.465 4.175 ;
      POLYGON 21.710 0.515 21.710 4.015 21.755 4.015 21.755 4.295 21.475 4.295 21.475 4.910 26.755 4.910 26.755 4.295 26.725 4.295 26.725 4.015 26.770 4.015 26.770 0.515 26.450 0.515 26.450 4.015 26.495 4.015 26.495 4.295 25.145 4.295 25.145 4.015 25.190 4.015 25.190 0.515 24.870 0.515 24.870 4.015 24.915 4.015 24.915 4.295 23.565 4.295 23.565 4.015 23.610 4.015 23.610 0.515 23.290 0.515 23.290 4.015 23.335 4.015 23.335 4.295 21.985 4.295 21.985 4.015 22.030 4.015 22.030 0.515 ;
      POLYGON 0.500 2.570 0.500 5.045 0.760 5.045 0.760 2.800 1.020 2.800 1.020 2.570 ;
      POLYGON 1.900 1.420 1.900 1.535 2.160 1.535 2.160 1.650 1.900 1.650 1.900 5.045 2.160 5.045 2.160 1.650 2.420 1.650 2.420 1.420 ;
      POLYGON 4.325 4.175 4.325 5.045 4.585 5.045 4.585 4.405 4.845 4.405 4.845 4.175 ;
      POLYGON 11.355 4.175 11.355 5.045 11.615 5.045 11.615 4.405 12.605 4.405 12.605 4.175 ;
      POLYGON 7.185 4.175 7.185 5.485 7.445 5.485 7.445 4.405 7.705 4.405 7.705 4.175 ;
      POLYGON 18.085 4.175 18.085 5.485 18.345 5.485 18.345 4.405 20.915 4.405 20.915 4.175 ;
      POLYGON 8.565 4.175 8.565 5.925 8.825 5.925 8.825 4.405 9.085 4.405 9.085 4.175 ;
      POLYGON 1.115 5.605 1.115 6.340 2.075 6.340 2.075 6.110 1.375 6.110 1.375 5.605 ;
      POLYGON 2.995 5.165 2.995 6.340 3.955 6.340 3.955 6.110 3.255 6.110 3.255 5.165 ;
      POLYGON 4.845 5.165 4.845 6.340 5.365 6.340 5.365 6.110 5.105 6.110 5.105 5.165 ;
      POLYGON 7.595 5.605 7.595 6.340 8.115 6.340 8.115 6.110 7.855 6.110 7.855 5.605 ;
      POLYGON 9.225 4.285 9.225 6.110 8.975 6.110 8.975 6.340 9.495 6.340 9.495 6.110 9.485 6.110 9.485 4.285 ;
      POLYGON 10.385 4.725 10.385 6.340 11.635 6.340 11.635 6.110 10.645 6.110 10.645 4.725 ;
      POLYGON 12.555 5.165 12.555 6.340 20.915 6.340 20.915 6.110 12.815 6.110 12.815 5.165 ;
      POLYGON 8.120 6.545 8.120 6.865 8.135 6.865 8.135 6.965 8.365 6.965 8.365 6.865 8.380 6.865 8.380 6.545 ;
      POLYGON 2.110 6.545 2.110 6.865 2.125 6.865 2.125 7.255 2.355 7.255 2.355 6.865 2.370 6.865 2.370 6.545 ;
      POLYGON 3.990 6.545 3.990 6.865 4.005 6.865 4.005 7.255 4.235 7.255 4.235 6.865 4.250 6.865 4.250 6.545 ;
      POLYGON 9.500 6.545 9.500 6.865 9.515 6.865 9.515 9.445 9.745 9.445 9.745 6.865 9.760 6.865 9.760 6.545 ;
      POLYGON 10.880 6.545 10.880 6.865 10.895 6.865 10.895 10.225 11.125 10.225 11.125 6.865 11.140 6.865 11.140 6.545 ;
      RECT 13.020 6.545 13.340 10.835 ;
      RECT 14.600 6.545 14.920 10.835 ;
      RECT 16.180 6.545 16.500 10.835 ;
      RECT 17.760 6.545 18.080 10.835 ;
      RECT 19.340 6.545 19.660 10.835 ;
      RECT 20.920 6.545 21.240 10.835 ;
      POLYGON 21.475 5.485 21.475 6.265 22.545 6.265 22.545 6.545 22.500 6.545 22.500 10.835 22.820 10.835 22.820 6.545 22.775 6.545 22.775 6.265 24.125 6.265 24.125 6.545 24.080 6.545 24.080 10.835 24.400 10.835 24.400 6.545 24.355 6.545 24.355 6.265 25.705 6.265 25.705 6.545 25.660 6.545 25.660 10.835 25.980 10.835 25.980 6.545 25.935 6.545 25.935 6.265 26.755 6.265 26.755 5.485 ;
      RECT 0.835 6.545 1.065 10.975 ;
      RECT 2.715 6.545 2.945 10.975 ;
      RECT 4.595 6.545 4.825 10.975 ;
      RECT 5.385 6.545 5.615 10.975 ;
      RECT 7.345 6.545 7.575 10.975 ;
      RECT 8.725 6.545 8.955 10.975 ;
      RECT 10.105 6.545 10.335 10.975 ;
      RECT 11.685 6.545 11.915 10.975 ;
      RECT 12.275 6.545 12.505 10.975 ;
      RECT 13.855 6.545 14.085 10.975 ;
      RECT 15.435 6.545 15.665 10.975 ;
      RECT 17.015 6.545 17.245 10.975 ;
      RECT 18.595 6.545 18.825 10.975 ;
      RECT 20.175 6.545 20.405 10.975 ;
      RECT 21.755 6.545 21.985 10.975 ;
      RECT 23.335 6.545 23.565 10.975 ;
      RECT 24.915 6.545 25.145 10.975 ;
      RECT 26.495 6.545 26.725 10.975 ;
    LAYER met2 ;
      RECT 1.630 0.950 2.690 1.250 ;
      RECT 0.380 2.055 1.140 2.355 ;
      RECT 4.030 3.705 5.140 4.005 ;
      RECT 5.410 3.705 6.520 4.005 ;
      RECT 8.270 3.705 9.380 4.005 ;
      RECT 9.650 3.705 10.760 4.005 ;
      RECT 11.030 3.705 12.930 4.005 ;
      RECT 0.200 4.295 6.425 4.595 ;
      RECT 7.120 4.295 10.665 4.595 ;
      RECT 0.300 4.735 5.045 5.035 ;
      RECT 8.500 4.735 12.805 5.035 ;
      RECT 0.610 5.175 7.905 5.475 ;
      RECT 9.880 5.175 21.115 5.475 ;
      RECT 0.915 5.615 9.285 5.915 ;
      RECT 0.790 6.555 2.400 6.855 ;
      RECT 2.670 6.555 4.280 6.855 ;
      RECT 7.300 6.555 8.410 6.855 ;
      RECT 8.680 6.555 9.790 6.855 ;
      RECT 10.060 6.555 11.960 6.855 ;
      POLYGON 17.775 0.515 17.775 4.015 21.475 4.015 21.475 6.545 12.245 6.545 12.245 10.835 26.755 10.835 26.755 0.515 ;
    LAYER met3 ;
      RECT 0.400 2.040 0.730 4.610 ;
      RECT 1.650 0.935 1.980 4.610 ;
      RECT 8.290 3.690 8.620 4.610 ;
      RECT 9.670 3.690 10.000 5.050 ;
      RECT 4.050 3.690 4.380 5.490 ;
      RECT 11.050 3.690 11.380 5.490 ;
      RECT 5.430 3.690 5.760 5.930 ;
      RECT 0.810 5.160 1.140 6.870 ;
      RECT 2.690 5.600 3.020 6.870 ;
      RECT 7.320 4.280 7.650 6.870 ;
      RECT 8.920 4.720 9.250 6.870 ;
      RECT 10.300 5.160 10.630 6.870 ;
  END
END cross_coupled

END LIBRARY
