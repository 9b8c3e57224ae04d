# cross_coupled_en on sky130: abstract of the built layout (zapshift views); SIZE = drawn boundary, pins = labelled pin shapes, OBS = other metal
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cross_coupled_en
  CLASS BLOCK ;
  FOREIGN cross_coupled_en ;
  ORIGIN 0.210 0.420 ;
  SIZE 30.670 BY 14.450 ;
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
        RECT 24.245 5.810 29.525 6.385 ;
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
        RECT 0.245 13.275 30.085 13.835 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT -0.085 -0.280 30.185 0.280 ;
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
      RECT 9.545 0.695 9.715 4.935 ;
      RECT 10.335 0.695 10.505 4.935 ;
      RECT 11.025 3.895 11.195 4.935 ;
      RECT 11.815 3.895 11.985 4.935 ;
      RECT 12.405 1.395 12.575 4.935 ;
      RECT 13.445 1.395 13.615 4.935 ;
      RECT 14.485 1.395 14.655 4.935 ;
      RECT 22.975 0.495 23.145 4.935 ;
      RECT 23.765 0.495 23.935 4.935 ;
      RECT 24.555 0.495 24.725 4.935 ;
      RECT 25.345 0.495 25.515 4.935 ;
      RECT 26.135 0.495 26.305 4.935 ;
      RECT 26.925 0.495 27.095 4.935 ;
      RECT 27.715 0.495 27.885 4.935 ;
      RECT 28.505 0.495 28.675 4.935 ;
      RECT 29.295 0.495 29.465 4.935 ;
      RECT 8.395 5.105 8.895 5.275 ;
      RECT 9.775 5.105 10.275 5.275 ;
      RECT 11.255 5.105 11.755 5.275 ;
      RECT 12.635 5.105 14.425 5.275 ;
      RECT 23.205 5.105 29.235 5.275 ;
      RECT 7.505 -0.085 30.125 0.085 ;
      RECT 7.505 0.085 7.675 5.570 ;
      RECT 29.955 0.085 30.125 5.570 ;
      RECT 7.505 5.570 30.125 5.740 ;
      RECT 6.865 7.130 8.865 7.300 ;
      RECT 9.745 7.130 10.275 7.300 ;
      RECT 11.255 7.130 12.255 7.300 ;
      RECT 13.135 7.130 16.005 7.300 ;
      RECT 16.885 7.130 29.235 7.300 ;
      RECT 6.635 7.515 6.805 7.975 ;
      RECT 8.925 7.515 9.095 7.975 ;
      RECT 9.515 7.515 9.685 8.155 ;
      RECT 10.335 7.515 10.505 8.155 ;
      RECT 11.025 7.515 11.195 10.095 ;
      RECT 12.315 7.515 12.485 10.095 ;
      RECT 12.905 7.515 13.075 12.055 ;
      RECT 13.695 7.515 13.865 12.055 ;
      RECT 14.485 7.515 14.655 12.055 ;
      RECT 15.275 7.515 15.445 12.055 ;
      RECT 16.065 7.515 16.235 12.055 ;
      RECT 16.655 7.515 16.825 13.155 ;
      RECT 17.445 7.515 17.615 13.155 ;
      RECT 18.235 7.515 18.405 13.155 ;
      RECT 19.025 7.515 19.195 13.155 ;
      RECT 19.815 7.515 19.985 13.155 ;
      RECT 20.605 7.515 20.775 13.155 ;
      RECT 21.395 7.515 21.565 13.155 ;
      RECT 22.185 7.515 22.355 13.155 ;
      RECT 22.975 7.515 23.145 13.155 ;
      RECT 23.765 7.515 23.935 13.155 ;
      RECT 24.555 7.515 24.725 13.155 ;
      RECT 25.345 7.515 25.515 13.155 ;
      RECT 26.135 7.515 26.305 13.155 ;
      RECT 26.925 7.515 27.095 13.155 ;
      RECT 27.715 7.515 27.885 13.155 ;
      RECT 28.505 7.515 28.675 13.155 ;
      RECT 29.295 7.515 29.465 13.155 ;
      RECT 0.305 6.710 30.025 6.880 ;
      RECT 0.305 6.880 0.475 13.470 ;
      RECT 29.855 6.880 30.025 13.470 ;
      RECT 0.305 13.470 30.025 13.640 ;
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
      POLYGON 10.305 0.715 10.305 4.595 10.290 4.595 10.290 4.915 10.550 4.915 10.550 4.595 10.535 4.595 10.535 0.715 ;
      RECT 10.995 0.280 11.225 4.915 ;
      POLYGON 11.785 3.915 11.785 4.595 11.770 4.595 11.770 4.915 12.030 4.915 12.030 4.595 12.015 4.595 12.015 3.915 ;
      RECT 12.375 0.280 12.605 4.915 ;
      POLYGON 13.415 1.415 13.415 4.595 13.400 4.595 13.400 4.915 13.660 4.915 13.660 4.595 13.645 4.595 13.645 1.415 ;
      RECT 14.455 0.280 14.685 4.915 ;
      RECT 22.945 0.280 23.175 4.915 ;
      RECT 23.690 0.515 24.010 4.915 ;
      RECT 24.525 0.280 24.755 4.915 ;
      RECT 26.105 0.280 26.335 4.915 ;
      RECT 27.685 0.280 27.915 4.915 ;
      RECT 29.265 0.280 29.495 4.915 ;
      POLYGON 2.560 2.770 2.560 5.505 2.820 5.505 2.820 3.000 3.080 3.000 3.080 2.770 ;
      POLYGON 6.110 1.530 6.110 5.505 6.370 5.505 6.370 1.760 6.630 1.760 6.630 1.530 ;
      POLYGON 9.765 5.075 9.765 5.505 10.025 5.505 10.025 5.305 10.285 5.305 10.285 5.075 ;
      POLYGON 12.655 5.075 12.655 5.505 12.915 5.505 12.915 5.305 14.405 5.305 14.405 5.075 ;
      POLYGON 25.270 0.515 25.270 4.915 25.315 4.915 25.315 5.195 24.245 5.195 24.245 5.810 29.525 5.810 29.525 5.195 28.705 5.195 28.705 4.915 28.750 4.915 28.750 0.515 28.430 0.515 28.430 4.915 28.475 4.915 28.475 5.195 27.125 5.195 27.125 4.915 27.170 4.915 27.170 0.515 26.850 0.515 26.850 4.915 26.895 4.915 26.895 5.195 25.545 5.195 25.545 4.915 25.590 4.915 25.590 0.515 ;
      POLYGON 0.500 1.550 0.500 5.945 0.760 5.945 0.760 1.780 1.020 1.780 1.020 1.550 ;
      POLYGON 3.810 1.340 3.810 1.455 4.070 1.455 4.070 1.570 3.810 1.570 3.810 5.945 4.070 5.945 4.070 1.570 4.330 1.570 4.330 1.340 ;
      POLYGON 11.245 5.075 11.245 5.945 11.505 5.945 11.505 5.305 11.765 5.305 11.765 5.075 ;
      POLYGON 1.530 1.550 1.530 6.385 1.790 6.385 1.790 1.780 2.050 1.780 2.050 1.550 ;
      POLYGON 5.080 1.000 5.080 1.115 5.340 1.115 5.340 1.230 5.080 1.230 5.080 6.385 5.340 6.385 5.340 1.230 5.600 1.230 5.600 1.000 ;
      POLYGON 23.225 5.075 23.225 6.385 23.485 6.385 23.485 5.305 23.685 5.305 23.685 5.075 ;
      POLYGON 8.385 5.075 8.385 6.825 8.645 6.825 8.645 5.305 8.905 5.305 8.905 5.075 ;
      POLYGON 6.885 5.625 6.885 7.330 8.845 7.330 8.845 7.100 7.145 7.100 7.145 5.625 ;
      POLYGON 9.750 6.065 9.750 7.330 10.270 7.330 10.270 7.100 10.010 7.100 10.010 6.065 ;
      POLYGON 11.645 5.625 11.645 7.100 11.275 7.100 11.275 7.330 12.235 7.330 12.235 7.100 11.905 7.100 11.905 5.625 ;
      POLYGON 14.545 5.185 14.545 7.100 13.155 7.100 13.155 7.330 15.985 7.330 15.985 7.100 14.805 7.100 14.805 5.185 ;
      POLYGON 16.905 6.065 16.905 7.330 23.685 7.330 23.685 7.100 17.165 7.100 17.165 6.065 ;
      POLYGON 8.880 7.535 8.880 7.855 8.895 7.855 8.895 7.955 9.125 7.955 9.125 7.855 9.140 7.855 9.140 7.535 ;
      POLYGON 10.290 7.535 10.290 7.855 10.305 7.855 10.305 8.135 10.535 8.135 10.535 7.855 10.550 7.855 10.550 7.535 ;
      POLYGON 12.270 7.535 12.270 7.855 12.285 7.855 12.285 10.075 12.515 10.075 12.515 7.855 12.530 7.855 12.530 7.535 ;
      POLYGON 13.650 7.535 13.650 7.855 13.665 7.855 13.665 12.035 13.895 12.035 13.895 7.855 13.910 7.855 13.910 7.535 ;
      POLYGON 15.230 7.535 15.230 7.855 15.245 7.855 15.245 12.035 15.475 12.035 15.475 7.855 15.490 7.855 15.490 7.535 ;
      RECT 17.370 7.535 17.690 13.135 ;
      RECT 18.950 7.535 19.270 13.135 ;
      RECT 20.530 7.535 20.850 13.135 ;
      RECT 22.110 7.535 22.430 13.135 ;
      RECT 23.690 7.535 24.010 13.135 ;
      POLYGON 24.245 6.385 24.245 7.255 25.315 7.255 25.315 7.535 25.270 7.535 25.270 13.135 25.590 13.135 25.590 7.535 25.545 7.535 25.545 7.255 26.895 7.255 26.895 7.535 26.850 7.535 26.850 13.135 27.170 13.135 27.170 7.535 27.125 7.535 27.125 7.255 28.475 7.255 28.475 7.535 28.430 7.535 28.430 13.135 28.750 13.135 28.750 7.535 28.705 7.535 28.705 7.255 29.525 7.255 29.525 6.385 ;
      RECT 6.605 7.535 6.835 13.275 ;
      RECT 9.485 7.535 9.715 13.275 ;
      RECT 10.995 7.535 11.225 13.275 ;
      RECT 12.875 7.535 13.105 13.275 ;
      RECT 14.455 7.535 14.685 13.275 ;
      RECT 16.035 7.535 16.265 13.275 ;
      RECT 16.625 7.535 16.855 13.275 ;
      RECT 18.205 7.535 18.435 13.275 ;
      RECT 19.785 7.535 20.015 13.275 ;
      RECT 21.365 7.535 21.595 13.275 ;
      RECT 22.945 7.535 23.175 13.275 ;
      RECT 24.525 7.535 24.755 13.275 ;
      RECT 26.105 7.535 26.335 13.275 ;
      RECT 27.685 7.535 27.915 13.275 ;
      RECT 29.265 7.535 29.495 13.275 ;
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
      RECT 12.330 4.605 14.730 4.905 ;
      RECT 0.200 5.195 10.485 5.495 ;
      RECT 10.770 5.195 16.185 5.495 ;
      RECT 0.300 5.635 4.530 5.935 ;
      RECT 6.685 5.635 12.435 5.935 ;
      RECT 1.330 6.075 5.800 6.375 ;
      RECT 6.380 6.075 10.760 6.375 ;
      RECT 12.150 6.075 23.885 6.375 ;
      RECT 2.260 6.515 9.105 6.815 ;
      RECT 3.510 6.955 5.900 7.255 ;
      RECT 6.560 7.545 9.170 7.845 ;
      RECT 9.440 7.545 10.580 7.845 ;
      RECT 10.950 7.545 12.560 7.845 ;
      RECT 12.830 7.545 16.310 7.845 ;
      POLYGON 22.915 0.515 22.915 4.915 24.245 4.915 24.245 7.535 16.595 7.535 16.595 13.135 29.525 13.135 29.525 0.515 ;
    LAYER met3 ;
      RECT 0.400 1.020 0.730 5.510 ;
      RECT 1.430 1.020 1.760 5.510 ;
      RECT 4.340 0.415 4.670 5.510 ;
      RECT 8.110 4.590 8.440 5.950 ;
      RECT 9.490 4.590 9.820 6.390 ;
      RECT 12.350 4.590 12.680 6.390 ;
      RECT 2.460 2.240 2.790 6.830 ;
      RECT 6.010 1.045 6.340 6.830 ;
      RECT 3.710 0.855 4.040 7.270 ;
      RECT 4.980 0.515 5.310 7.270 ;
      RECT 6.640 6.060 6.970 7.860 ;
      RECT 10.120 5.620 10.450 7.860 ;
      RECT 10.970 4.590 11.300 7.860 ;
      RECT 12.980 6.060 13.310 7.860 ;
  END
END cross_coupled_en

END LIBRARY
