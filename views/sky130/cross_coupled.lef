# cross_coupled on sky130: abstract of the built layout (zapshift views); SIZE = drawn boundary, pins = labelled pin shapes, OBS = other metal
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cross_coupled
  CLASS BLOCK ;
  FOREIGN cross_coupled ;
  ORIGIN 0.210 0.445 ;
  SIZE 35.825 BY 16.130 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.000 7.640 5.300 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 22.145 6.540 35.045 6.840 ;
    END
  END OUT
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.765 10.395 2.345 10.955 ;
    END
  END VDDL
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 14.620 11.615 15.180 15.655 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 12.900 -0.445 16.900 0.115 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.485 0.455 0.655 1.335 ;
      RECT 0.925 0.455 1.095 1.335 ;
      RECT 0.625 1.505 0.955 1.675 ;
      RECT 10.455 0.635 10.625 1.675 ;
      RECT 11.245 0.635 11.415 1.675 ;
      RECT 17.485 0.635 17.655 1.675 ;
      RECT 18.275 0.635 18.445 1.675 ;
      RECT 10.685 1.845 11.185 2.015 ;
      RECT 17.715 1.845 18.215 2.015 ;
      RECT 19.665 0.635 19.835 3.275 ;
      RECT 20.455 0.635 20.625 3.275 ;
      RECT 21.245 0.635 21.415 3.275 ;
      RECT 19.895 3.445 21.185 3.615 ;
      RECT 6.095 0.635 6.265 3.655 ;
      RECT 6.885 0.635 7.055 3.655 ;
      RECT 8.275 0.635 8.445 3.655 ;
      RECT 9.065 0.635 9.235 3.655 ;
      RECT 6.325 3.825 6.825 3.995 ;
      RECT 8.505 3.825 9.005 3.995 ;
      RECT 5.425 -0.085 12.085 0.085 ;
      RECT 9.735 0.085 9.955 2.535 ;
      RECT 11.915 0.085 12.085 2.535 ;
      RECT 9.735 2.535 12.085 2.705 ;
      RECT 5.425 0.085 5.595 4.515 ;
      RECT 7.555 0.085 7.775 4.515 ;
      RECT 9.735 2.705 9.905 4.515 ;
      RECT 5.425 4.515 9.905 4.685 ;
      RECT 22.635 0.635 22.805 5.195 ;
      RECT 23.425 0.635 23.595 5.195 ;
      RECT 24.215 0.635 24.385 5.195 ;
      RECT 25.005 0.635 25.175 5.195 ;
      RECT 25.795 0.635 25.965 5.195 ;
      RECT 26.585 0.635 26.755 5.195 ;
      RECT 27.375 0.635 27.545 5.195 ;
      RECT 22.865 5.365 27.315 5.535 ;
      RECT 16.815 -0.085 28.215 0.085 ;
      RECT 16.815 0.085 16.985 2.535 ;
      RECT 18.945 0.085 19.165 2.535 ;
      RECT 16.815 2.535 19.165 2.705 ;
      RECT 18.995 2.705 19.165 4.135 ;
      RECT 21.915 0.085 22.135 4.135 ;
      RECT 18.995 4.135 22.135 4.305 ;
      RECT 21.965 4.305 22.135 6.055 ;
      RECT 28.045 0.085 28.215 6.055 ;
      RECT 21.965 6.055 28.215 6.225 ;
      RECT 1.390 7.950 1.720 8.120 ;
      RECT 11.585 8.130 12.085 8.300 ;
      RECT 23.555 9.230 34.325 9.400 ;
      RECT 19.845 9.740 21.925 9.910 ;
      RECT 6.325 9.830 7.325 10.000 ;
      RECT 8.955 9.830 9.955 10.000 ;
      RECT 1.250 8.335 1.420 10.055 ;
      RECT 1.690 8.335 1.860 10.055 ;
      RECT 0.680 7.435 2.430 7.605 ;
      RECT 0.680 7.605 0.850 10.425 ;
      RECT 2.260 7.605 2.430 10.425 ;
      RECT 0.680 10.425 2.430 10.595 ;
      RECT 6.095 10.215 6.265 11.095 ;
      RECT 7.385 10.215 7.555 11.095 ;
      RECT 8.725 10.215 8.895 11.095 ;
      RECT 10.015 10.215 10.185 11.095 ;
      RECT 11.355 8.515 11.525 11.095 ;
      RECT 12.145 8.515 12.315 11.095 ;
      RECT -0.085 -0.085 3.195 0.085 ;
      RECT -0.085 0.085 0.085 2.015 ;
      RECT 1.495 0.085 1.665 2.015 ;
      RECT -0.085 2.015 1.665 2.185 ;
      RECT -0.085 2.185 0.085 11.195 ;
      RECT 3.025 0.085 3.195 11.195 ;
      RECT -0.085 11.195 3.195 11.365 ;
      RECT 17.715 11.610 18.215 11.780 ;
      RECT 10.685 7.435 12.985 7.605 ;
      RECT 10.685 7.605 10.855 9.135 ;
      RECT 5.425 9.135 10.855 9.305 ;
      RECT 5.425 9.305 5.595 11.645 ;
      RECT 8.055 9.305 8.225 11.645 ;
      RECT 10.685 9.305 10.855 11.645 ;
      RECT 12.815 7.605 12.985 11.645 ;
      RECT 5.425 11.645 12.985 11.815 ;
      RECT 17.485 11.995 17.655 14.575 ;
      RECT 18.275 11.995 18.445 14.575 ;
      RECT 19.615 10.125 19.785 14.575 ;
      RECT 20.405 10.125 20.575 14.575 ;
      RECT 21.195 10.125 21.365 14.575 ;
      RECT 21.985 10.125 22.155 14.575 ;
      RECT 23.325 9.615 23.495 14.575 ;
      RECT 24.115 9.615 24.285 14.575 ;
      RECT 24.905 9.615 25.075 14.575 ;
      RECT 25.695 9.615 25.865 14.575 ;
      RECT 26.485 9.615 26.655 14.575 ;
      RECT 27.275 9.615 27.445 14.575 ;
      RECT 28.065 9.615 28.235 14.575 ;
      RECT 28.855 9.615 29.025 14.575 ;
      RECT 29.645 9.615 29.815 14.575 ;
      RECT 30.435 9.615 30.605 14.575 ;
      RECT 31.225 9.615 31.395 14.575 ;
      RECT 32.015 9.615 32.185 14.575 ;
      RECT 32.805 9.615 32.975 14.575 ;
      RECT 33.595 9.615 33.765 14.575 ;
      RECT 34.385 9.615 34.555 14.575 ;
      RECT 22.655 8.535 35.225 8.705 ;
      RECT 22.655 8.705 22.825 9.045 ;
      RECT 18.945 9.045 22.825 9.215 ;
      RECT 18.945 9.215 19.115 10.915 ;
      RECT 16.815 10.915 19.115 11.085 ;
      RECT 16.815 11.085 16.985 15.125 ;
      RECT 18.945 11.085 19.115 15.125 ;
      RECT 22.655 9.215 22.825 15.125 ;
      RECT 35.055 8.705 35.225 15.125 ;
      RECT 16.815 15.125 35.225 15.295 ;
    LAYER met1 ;
      POLYGON 0.895 0.475 0.895 0.995 0.880 0.995 0.880 1.315 1.140 1.315 1.140 0.995 1.125 0.995 1.125 0.475 ;
      POLYGON 18.245 0.655 18.245 1.335 18.230 1.335 18.230 1.655 18.490 1.655 18.490 1.335 18.475 1.335 18.475 0.655 ;
      POLYGON 20.425 0.655 20.425 2.935 20.410 2.935 20.410 3.255 20.670 3.255 20.670 2.935 20.655 2.935 20.655 0.655 ;
      POLYGON 6.855 0.655 6.855 3.315 6.840 3.315 6.840 3.635 7.100 3.635 7.100 3.315 7.085 3.315 7.085 0.655 ;
      POLYGON 0.000 -0.445 0.000 0.115 0.455 0.115 0.455 1.315 0.685 1.315 0.685 0.115 6.065 0.115 6.065 3.635 6.295 3.635 6.295 0.115 8.245 0.115 8.245 3.635 8.475 3.635 8.475 0.115 10.425 0.115 10.425 1.655 10.655 1.655 10.655 0.115 11.215 0.115 11.215 1.655 11.445 1.655 11.445 0.115 12.900 0.115 12.900 -0.445 ;
      POLYGON 9.035 0.655 9.035 3.315 9.020 3.315 9.020 3.635 9.280 3.635 9.280 3.315 9.265 3.315 9.265 0.655 ;
      POLYGON 23.395 0.655 23.395 4.855 23.380 4.855 23.380 5.175 23.640 5.175 23.640 4.855 23.625 4.855 23.625 0.655 ;
      POLYGON 24.975 0.655 24.975 4.855 24.960 4.855 24.960 5.175 25.220 5.175 25.220 4.855 25.205 4.855 25.205 0.655 ;
      POLYGON 26.555 0.655 26.555 4.855 26.540 4.855 26.540 5.175 26.800 5.175 26.800 4.855 26.785 4.855 26.785 0.655 ;
      POLYGON 16.900 -0.445 16.900 0.115 17.455 0.115 17.455 1.655 17.685 1.655 17.685 0.115 19.635 0.115 19.635 3.255 19.865 3.255 19.865 0.115 21.215 0.115 21.215 3.255 21.445 3.255 21.445 0.115 22.605 0.115 22.605 5.175 22.835 5.175 22.835 0.115 24.185 0.115 24.185 5.175 24.415 5.175 24.415 0.115 25.765 0.115 25.765 5.175 25.995 5.175 25.995 0.115 27.345 0.115 27.345 5.175 27.575 5.175 27.575 0.115 35.140 0.115 35.140 -0.445 ;
      POLYGON 0.200 1.475 0.200 5.310 0.460 5.310 0.460 1.705 1.380 1.705 1.380 1.475 ;
      POLYGON 5.710 3.795 5.710 5.310 5.970 5.310 5.970 4.025 7.440 4.025 7.440 3.795 ;
      POLYGON 7.890 3.795 7.890 5.750 8.150 5.750 8.150 4.025 9.620 4.025 9.620 3.795 ;
      POLYGON 10.070 1.815 10.070 6.190 10.330 6.190 10.330 2.045 11.800 2.045 11.800 1.815 ;
      POLYGON 17.100 1.815 17.100 6.850 17.360 6.850 17.360 2.045 18.830 2.045 18.830 1.815 ;
      POLYGON 19.280 3.415 19.280 7.290 19.540 7.290 19.540 3.645 21.800 3.645 21.800 3.415 ;
      POLYGON 22.250 5.335 22.250 7.730 22.510 7.730 22.510 5.565 27.930 5.565 27.930 5.335 ;
      POLYGON 0.965 4.990 0.965 8.150 2.145 8.150 2.145 7.920 1.225 7.920 1.225 4.990 ;
      POLYGON 10.970 5.870 10.970 8.330 12.700 8.330 12.700 8.100 11.230 8.100 11.230 5.870 ;
      POLYGON 22.940 7.410 22.940 9.430 34.940 9.430 34.940 9.200 23.200 9.200 23.200 7.410 ;
      POLYGON 19.680 6.970 19.680 9.710 19.230 9.710 19.230 9.940 22.540 9.940 22.540 9.710 19.940 9.710 19.940 6.970 ;
      POLYGON 5.710 5.870 5.710 10.030 7.940 10.030 7.940 9.800 5.970 9.800 5.970 5.870 ;
      POLYGON 8.340 6.310 8.340 10.030 10.570 10.030 10.570 9.800 8.600 9.800 8.600 6.310 ;
      POLYGON 1.645 8.355 1.645 8.675 1.660 8.675 1.660 10.035 1.890 10.035 1.890 8.675 1.905 8.675 1.905 8.355 ;
      RECT 1.220 8.355 1.450 10.395 ;
      POLYGON 7.340 10.235 7.340 10.555 7.355 10.555 7.355 11.075 7.585 11.075 7.585 10.555 7.600 10.555 7.600 10.235 ;
      POLYGON 9.970 10.235 9.970 10.555 9.985 10.555 9.985 11.075 10.215 11.075 10.215 10.555 10.230 10.555 10.230 10.235 ;
      POLYGON 17.500 6.530 17.500 11.580 17.100 11.580 17.100 11.810 18.830 11.810 18.830 11.580 17.760 11.580 17.760 6.530 ;
      POLYGON 11.325 8.535 11.325 11.615 8.925 11.615 8.925 10.235 8.695 10.235 8.695 11.615 6.295 11.615 6.295 10.235 6.065 10.235 6.065 11.615 5.510 11.615 5.510 12.175 14.620 12.175 14.620 11.615 12.345 11.615 12.345 8.535 12.115 8.535 12.115 11.615 11.555 11.615 11.555 8.535 ;
      POLYGON 18.230 12.015 18.230 12.335 18.245 12.335 18.245 14.555 18.475 14.555 18.475 12.335 18.490 12.335 18.490 12.015 ;
      POLYGON 20.360 10.145 20.360 10.465 20.375 10.465 20.375 14.555 20.605 14.555 20.605 10.465 20.620 10.465 20.620 10.145 ;
      POLYGON 21.940 10.145 21.940 10.465 21.955 10.465 21.955 14.555 22.185 14.555 22.185 10.465 22.200 10.465 22.200 10.145 ;
      POLYGON 24.070 9.635 24.070 9.955 24.085 9.955 24.085 14.555 24.315 14.555 24.315 9.955 24.330 9.955 24.330 9.635 ;
      POLYGON 25.650 9.635 25.650 9.955 25.665 9.955 25.665 14.555 25.895 14.555 25.895 9.955 25.910 9.955 25.910 9.635 ;
      POLYGON 27.230 9.635 27.230 9.955 27.245 9.955 27.245 14.555 27.475 14.555 27.475 9.955 27.490 9.955 27.490 9.635 ;
      POLYGON 28.810 9.635 28.810 9.955 28.825 9.955 28.825 14.555 29.055 14.555 29.055 9.955 29.070 9.955 29.070 9.635 ;
      POLYGON 30.390 9.635 30.390 9.955 30.405 9.955 30.405 14.555 30.635 14.555 30.635 9.955 30.650 9.955 30.650 9.635 ;
      POLYGON 31.970 9.635 31.970 9.955 31.985 9.955 31.985 14.555 32.215 14.555 32.215 9.955 32.230 9.955 32.230 9.635 ;
      POLYGON 33.550 9.635 33.550 9.955 33.565 9.955 33.565 14.555 33.795 14.555 33.795 9.955 33.810 9.955 33.810 9.635 ;
      POLYGON 23.295 9.635 23.295 15.095 21.395 15.095 21.395 10.145 21.165 10.145 21.165 15.095 19.815 15.095 19.815 10.145 19.585 10.145 19.585 15.095 17.685 15.095 17.685 12.015 17.455 12.015 17.455 15.095 15.180 15.095 15.180 15.655 35.140 15.655 35.140 15.095 34.585 15.095 34.585 9.635 34.355 9.635 34.355 15.095 33.005 15.095 33.005 9.635 32.775 9.635 32.775 15.095 31.425 15.095 31.425 9.635 31.195 9.635 31.195 15.095 29.845 15.095 29.845 9.635 29.615 9.635 29.615 15.095 28.265 15.095 28.265 9.635 28.035 9.635 28.035 15.095 26.685 15.095 26.685 9.635 26.455 9.635 26.455 15.095 25.105 15.095 25.105 9.635 24.875 9.635 24.875 15.095 23.525 15.095 23.525 9.635 ;
    LAYER met2 ;
      RECT 0.200 1.005 1.380 1.305 ;
      RECT 17.100 1.345 18.830 1.645 ;
      RECT 19.280 2.945 21.800 3.245 ;
      RECT 5.710 3.325 7.440 3.625 ;
      RECT 7.890 3.325 9.620 3.625 ;
      RECT 22.250 4.865 27.930 5.165 ;
      RECT 0.095 5.440 9.820 5.740 ;
      RECT 5.510 5.880 12.900 6.180 ;
      POLYGON 5.605 6.320 5.605 6.620 14.250 6.620 14.250 6.840 19.030 6.840 19.030 6.540 14.550 6.540 14.550 6.320 ;
      RECT 16.995 6.980 22.740 7.280 ;
      RECT 19.125 7.420 35.140 7.720 ;
      RECT 0.965 8.365 2.145 8.665 ;
      RECT 22.940 9.645 34.940 9.945 ;
      RECT 19.230 10.155 22.540 10.455 ;
      RECT 5.710 10.245 7.940 10.545 ;
      RECT 8.340 10.245 10.570 10.545 ;
      RECT 17.100 12.025 18.830 12.325 ;
    LAYER met3 ;
      RECT 0.295 0.990 0.625 5.755 ;
      RECT 7.985 3.310 8.315 6.195 ;
      RECT 5.805 3.310 6.135 6.635 ;
      RECT 22.345 4.850 22.675 6.855 ;
      RECT 17.195 1.330 17.525 7.295 ;
      RECT 19.375 2.930 19.705 7.735 ;
      RECT 1.060 5.425 1.390 8.680 ;
      RECT 23.035 6.525 23.365 9.960 ;
      RECT 20.005 7.405 20.335 10.470 ;
      RECT 6.435 6.305 6.765 10.560 ;
      RECT 8.615 5.865 8.945 10.560 ;
      RECT 17.825 6.965 18.155 12.340 ;
  END
END cross_coupled

END LIBRARY
