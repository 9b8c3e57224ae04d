# cross_coupled_en on sky130: abstract of the built layout (zapshift views); SIZE = drawn boundary, pins = labelled pin shapes, OBS = other metal
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cross_coupled_en
  CLASS BLOCK ;
  FOREIGN cross_coupled_en ;
  ORIGIN 0.210 0.420 ;
  SIZE 30.170 BY 14.450 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.810 1.455 4.070 1.570 ;
    END
  END IN
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.080 1.115 5.340 1.230 ;
    END
  END EN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 23.745 5.810 29.025 6.385 ;
    END
  END OUT
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.395 0.420 3.185 0.720 ;
    END
  END VDDL
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.245 13.275 29.585 13.835 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT -0.085 -0.280 29.685 0.280 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.395 0.485 3.075 0.655 ;
      RECT 5.035 0.400 5.205 0.860 ;
      RECT 5.475 0.400 5.645 0.860 ;
      RECT 3.765 0.740 3.935 1.200 ;
      RECT 4.205 0.740 4.375 1.200 ;
      RECT 5.175 1.030 5.505 1.200 ;
      RECT 0.455 0.905 0.625 1.365 ;
      RECT 0.895 0.905 1.065 1.365 ;
      RECT 1.485 0.905 1.655 1.365 ;
      RECT 1.925 0.905 2.095 1.365 ;
      RECT 6.065 0.400 6.235 1.390 ;
      RECT 6.505 0.400 6.675 1.390 ;
      RECT 3.905 1.370 4.235 1.540 ;
      RECT 6.205 1.560 6.535 1.730 ;
      RECT 0.595 1.580 0.925 1.750 ;
      RECT 1.625 1.580 1.955 1.750 ;
      RECT 2.515 0.905 2.685 2.585 ;
      RECT 2.955 0.905 3.125 2.585 ;
      RECT 2.655 2.800 2.985 2.970 ;
      RECT -0.085 -0.085 7.175 0.085 ;
      RECT -0.085 0.085 0.085 3.205 ;
      RECT 7.005 0.085 7.175 3.205 ;
      RECT -0.085 3.205 7.175 3.375 ;
      RECT 8.165 2.095 8.335 4.935 ;
      RECT 8.955 2.095 9.125 4.935 ;
      RECT 9.545 2.095 9.715 4.935 ;
      RECT 10.335 2.095 10.505 4.935 ;
      RECT 11.025 3.895 11.195 4.935 ;
      RECT 11.815 3.895 11.985 4.935 ;
      RECT 12.405 1.395 12.575 4.935 ;
      RECT 13.195 1.395 13.365 4.935 ;
      RECT 13.985 1.395 14.155 4.935 ;
      RECT 22.475 0.495 22.645 4.935 ;
      RECT 23.265 0.495 23.435 4.935 ;
      RECT 24.055 0.495 24.225 4.935 ;
      RECT 24.845 0.495 25.015 4.935 ;
      RECT 25.635 0.495 25.805 4.935 ;
      RECT 26.425 0.495 26.595 4.935 ;
      RECT 27.215 0.495 27.385 4.935 ;
      RECT 28.005 0.495 28.175 4.935 ;
      RECT 28.795 0.495 28.965 4.935 ;
      RECT 8.395 5.105 8.895 5.275 ;
      RECT 9.775 5.105 10.275 5.275 ;
      RECT 11.255 5.105 11.755 5.275 ;
      RECT 12.635 5.105 13.925 5.275 ;
      RECT 22.705 5.105 28.735 5.275 ;
      RECT 7.505 -0.085 29.625 0.085 ;
      RECT 7.505 0.085 7.675 5.570 ;
      RECT 29.455 0.085 29.625 5.570 ;
      RECT 7.505 5.570 29.625 5.740 ;
      RECT 7.865 7.130 8.865 7.300 ;
      RECT 9.745 7.130 10.275 7.300 ;
      RECT 11.255 7.130 11.755 7.300 ;
      RECT 12.635 7.130 15.505 7.300 ;
      RECT 16.385 7.130 28.735 7.300 ;
      RECT 7.635 7.515 7.805 7.975 ;
      RECT 8.925 7.515 9.095 7.975 ;
      RECT 9.515 7.515 9.685 8.155 ;
      RECT 10.335 7.515 10.505 8.155 ;
      RECT 11.025 7.515 11.195 10.095 ;
      RECT 11.815 7.515 11.985 10.095 ;
      RECT 12.405 7.515 12.575 12.055 ;
      RECT 13.195 7.515 13.365 12.055 ;
      RECT 13.985 7.515 14.155 12.055 ;
      RECT 14.775 7.515 14.945 12.055 ;
      RECT 15.565 7.515 15.735 12.055 ;
      RECT 16.155 7.515 16.325 13.155 ;
      RECT 16.945 7.515 17.115 13.155 ;
      RECT 17.735 7.515 17.905 13.155 ;
      RECT 18.525 7.515 18.695 13.155 ;
      RECT 19.315 7.515 19.485 13.155 ;
      RECT 20.105 7.515 20.275 13.155 ;
      RECT 20.895 7.515 21.065 13.155 ;
      RECT 21.685 7.515 21.855 13.155 ;
      RECT 22.475 7.515 22.645 13.155 ;
      RECT 23.265 7.515 23.435 13.155 ;
      RECT 24.055 7.515 24.225 13.155 ;
      RECT 24.845 7.515 25.015 13.155 ;
      RECT 25.635 7.515 25.805 13.155 ;
      RECT 26.425 7.515 26.595 13.155 ;
      RECT 27.215 7.515 27.385 13.155 ;
      RECT 28.005 7.515 28.175 13.155 ;
      RECT 28.795 7.515 28.965 13.155 ;
      RECT 0.305 6.710 29.525 6.880 ;
      RECT 0.305 6.880 0.475 13.470 ;
      RECT 29.355 6.880 29.525 13.470 ;
      RECT 0.305 13.470 29.525 13.640 ;
    LAYER met1 ;
      RECT 5.005 0.280 5.235 0.840 ;
      POLYGON 5.445 0.420 5.445 0.520 5.430 0.520 5.430 0.840 5.690 0.840 5.690 0.520 5.675 0.520 5.675 0.420 ;
      POLYGON 3.735 0.760 3.735 0.860 3.720 0.860 3.720 1.180 3.980 1.180 3.980 0.860 3.965 0.860 3.965 0.760 ;
      POLYGON 4.160 0.420 4.160 0.740 4.175 0.740 4.175 1.180 4.405 1.180 4.405 0.740 4.420 0.740 4.420 0.420 ;
      RECT 0.425 0.720 0.655 1.345 ;
      POLYGON 0.865 0.925 0.865 1.025 0.850 1.025 0.850 1.345 1.110 1.345 1.110 1.025 1.095 1.025 1.095 0.925 ;
      RECT 1.455 0.720 1.685 1.345 ;
      POLYGON 1.895 0.925 1.895 1.025 1.880 1.025 1.880 1.345 2.140 1.345 2.140 1.025 2.125 1.025 2.125 0.925 ;
      RECT 6.035 0.280 6.265 1.370 ;
      POLYGON 6.475 0.420 6.475 1.050 6.460 1.050 6.460 1.370 6.720 1.370 6.720 1.050 6.705 1.050 6.705 0.420 ;
      RECT 2.485 0.720 2.715 2.565 ;
      POLYGON 2.925 0.925 2.925 2.245 2.910 2.245 2.910 2.565 3.170 2.565 3.170 2.245 3.155 2.245 3.155 0.925 ;
      RECT 8.135 0.280 8.365 4.915 ;
      POLYGON 8.925 2.115 8.925 4.595 8.910 4.595 8.910 4.915 9.170 4.915 9.170 4.595 9.155 4.595 9.155 2.115 ;
      RECT 9.515 0.280 9.745 4.915 ;
      POLYGON 10.305 2.115 10.305 4.595 10.290 4.595 10.290 4.915 10.550 4.915 10.550 4.595 10.535 4.595 10.535 2.115 ;
      RECT 10.995 0.280 11.225 4.915 ;
      POLYGON 11.785 3.915 11.785 4.595 11.770 4.595 11.770 4.915 12.030 4.915 12.030 4.595 12.015 4.595 12.015 3.915 ;
      RECT 12.375 0.280 12.605 4.915 ;
      POLYGON 13.165 1.415 13.165 4.595 13.150 4.595 13.150 4.915 13.410 4.915 13.410 4.595 13.395 4.595 13.395 1.415 ;
      RECT 13.955 0.280 14.185 4.915 ;
      RECT 22.445 0.280 22.675 4.915 ;
      RECT 23.190 0.515 23.510 4.915 ;
      RECT 24.025 0.280 24.255 4.915 ;
      RECT 25.605 0.280 25.835 4.915 ;
      RECT 27.185 0.280 27.415 4.915 ;
      RECT 28.765 0.280 28.995 4.915 ;
      POLYGON 2.560 2.770 2.560 5.505 2.820 5.505 2.820 3.000 3.080 3.000 3.080 2.770 ;
      POLYGON 6.110 1.530 6.110 5.505 6.370 5.505 6.370 1.760 6.630 1.760 6.630 1.530 ;
      POLYGON 9.765 5.075 9.765 5.505 10.025 5.505 10.025 5.305 10.285 5.305 10.285 5.075 ;
      POLYGON 12.655 5.075 12.655 5.505 12.915 5.505 12.915 5.305 13.905 5.305 13.905 5.075 ;
      POLYGON 24.770 0.515 24.770 4.915 24.815 4.915 24.815 5.195 23.745 5.195 23.745 5.810 29.025 5.810 29.025 5.195 28.205 5.195 28.205 4.915 28.250 4.915 28.250 0.515 27.930 0.515 27.930 4.915 27.975 4.915 27.975 5.195 26.625 5.195 26.625 4.915 26.670 4.915 26.670 0.515 26.350 0.515 26.350 4.915 26.395 4.915 26.395 5.195 25.045 5.195 25.045 4.915 25.090 4.915 25.090 0.515 ;
      POLYGON 0.500 1.550 0.500 5.945 0.760 5.945 0.760 1.780 1.020 1.780 1.020 1.550 ;
      POLYGON 3.810 1.340 3.810 1.455 4.070 1.455 4.070 1.570 3.810 1.570 3.810 5.945 4.070 5.945 4.070 1.570 4.330 1.570 4.330 1.340 ;
      POLYGON 1.530 1.550 1.530 6.385 1.790 6.385 1.790 1.780 2.050 1.780 2.050 1.550 ;
      POLYGON 5.080 1.000 5.080 1.115 5.340 1.115 5.340 1.230 5.080 1.230 5.080 6.385 5.340 6.385 5.340 1.230 5.600 1.230 5.600 1.000 ;
      POLYGON 22.725 5.075 22.725 6.385 22.985 6.385 22.985 5.305 23.185 5.305 23.185 5.075 ;
      POLYGON 8.385 5.075 8.385 6.825 8.645 6.825 8.645 5.305 8.905 5.305 8.905 5.075 ;
      POLYGON 7.885 5.625 7.885 7.330 8.845 7.330 8.845 7.100 8.145 7.100 8.145 5.625 ;
      POLYGON 9.750 6.065 9.750 7.330 10.270 7.330 10.270 7.100 10.010 7.100 10.010 6.065 ;
      POLYGON 11.245 5.075 11.245 7.330 11.765 7.330 11.765 7.100 11.505 7.100 11.505 5.305 11.765 5.305 11.765 5.075 ;
      POLYGON 14.045 5.185 14.045 7.100 12.655 7.100 12.655 7.330 15.485 7.330 15.485 7.100 14.305 7.100 14.305 5.185 ;
      POLYGON 16.405 6.065 16.405 7.330 23.185 7.330 23.185 7.100 16.665 7.100 16.665 6.065 ;
      POLYGON 8.880 7.535 8.880 7.855 8.895 7.855 8.895 7.955 9.125 7.955 9.125 7.855 9.140 7.855 9.140 7.535 ;
      POLYGON 10.290 7.535 10.290 7.855 10.305 7.855 10.305 8.135 10.535 8.135 10.535 7.855 10.550 7.855 10.550 7.535 ;
      POLYGON 11.770 7.535 11.770 7.855 11.785 7.855 11.785 10.075 12.015 10.075 12.015 7.855 12.030 7.855 12.030 7.535 ;
      POLYGON 13.150 7.535 13.150 7.855 13.165 7.855 13.165 12.035 13.395 12.035 13.395 7.855 13.410 7.855 13.410 7.535 ;
      POLYGON 14.730 7.535 14.730 7.855 14.745 7.855 14.745 12.035 14.975 12.035 14.975 7.855 14.990 7.855 14.990 7.535 ;
      RECT 16.870 7.535 17.190 13.135 ;
      RECT 18.450 7.535 18.770 13.135 ;
      RECT 20.030 7.535 20.350 13.135 ;
      RECT 21.610 7.535 21.930 13.135 ;
      RECT 23.190 7.535 23.510 13.135 ;
      POLYGON 23.745 6.385 23.745 7.255 24.815 7.255 24.815 7.535 24.770 7.535 24.770 13.135 25.090 13.135 25.090 7.535 25.045 7.535 25.045 7.255 26.395 7.255 26.395 7.535 26.350 7.535 26.350 13.135 26.670 13.135 26.670 7.535 26.625 7.535 26.625 7.255 27.975 7.255 27.975 7.535 27.930 7.535 27.930 13.135 28.250 13.135 28.250 7.535 28.205 7.535 28.205 7.255 29.025 7.255 29.025 6.385 ;
      RECT 7.605 7.535 7.835 13.275 ;
      RECT 9.485 7.535 9.715 13.275 ;
      RECT 10.995 7.535 11.225 13.275 ;
      RECT 12.375 7.535 12.605 13.275 ;
      RECT 13.955 7.535 14.185 13.275 ;
      RECT 15.535 7.535 15.765 13.275 ;
      RECT 16.125 7.535 16.355 13.275 ;
      RECT 17.705 7.535 17.935 13.275 ;
      RECT 19.285 7.535 19.515 13.275 ;
      RECT 20.865 7.535 21.095 13.275 ;
      RECT 22.445 7.535 22.675 13.275 ;
      RECT 24.025 7.535 24.255 13.275 ;
      RECT 25.605 7.535 25.835 13.275 ;
      RECT 27.185 7.535 27.415 13.275 ;
      RECT 28.765 7.535 28.995 13.275 ;
    LAYER met2 ;
      RECT 3.690 0.430 4.690 0.730 ;
      RECT 4.960 0.530 5.720 0.830 ;
      RECT 3.690 0.870 4.690 1.170 ;
      RECT 0.380 1.035 1.140 1.335 ;
      RECT 1.410 1.035 2.170 1.335 ;
      RECT 5.990 1.060 6.750 1.360 ;
      RECT 2.440 2.255 3.200 2.555 ;
      RECT 8.090 4.605 9.200 4.905 ;
      RECT 9.470 4.605 10.580 4.905 ;
      RECT 10.950 4.605 12.060 4.905 ;
      RECT 12.330 4.605 14.230 4.905 ;
      RECT 0.200 5.195 10.485 5.495 ;
      RECT 10.770 5.195 15.685 5.495 ;
      RECT 0.300 5.635 4.530 5.935 ;
      RECT 7.685 5.635 11.965 5.935 ;
      RECT 1.330 6.075 5.800 6.375 ;
      RECT 7.380 6.075 10.760 6.375 ;
      RECT 12.150 6.075 23.385 6.375 ;
      RECT 2.260 6.515 9.105 6.815 ;
      RECT 3.510 6.955 5.900 7.255 ;
      RECT 7.560 7.545 9.170 7.845 ;
      RECT 9.440 7.545 10.580 7.845 ;
      RECT 10.950 7.545 12.060 7.845 ;
      RECT 12.330 7.545 15.810 7.845 ;
      POLYGON 22.415 0.515 22.415 4.915 23.745 4.915 23.745 7.535 16.095 7.535 16.095 13.135 29.025 13.135 29.025 0.515 ;
    LAYER met3 ;
      RECT 0.400 1.020 0.730 5.510 ;
      RECT 1.430 1.020 1.760 5.510 ;
      RECT 4.340 0.415 4.670 5.510 ;
      RECT 8.110 4.590 8.440 5.950 ;
      RECT 9.490 4.590 9.820 6.390 ;
      RECT 2.460 2.240 2.790 6.830 ;
      RECT 6.010 1.045 6.340 6.830 ;
      RECT 3.710 0.855 4.040 7.270 ;
      RECT 4.980 0.515 5.310 7.270 ;
      RECT 8.740 6.060 9.070 7.860 ;
      RECT 10.120 5.620 10.450 7.860 ;
      RECT 10.970 4.590 11.300 7.860 ;
      RECT 12.350 4.590 12.680 7.860 ;
  END
END cross_coupled_en

END LIBRARY
