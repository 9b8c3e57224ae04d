# split_input on sg13g2: abstract of the built layout (zapshift views); SIZE = drawn boundary, pins = labelled pin shapes, OBS = other metal
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO split_input
  CLASS BLOCK ;
  FOREIGN split_input ;
  ORIGIN -0.000 -0.000 ;
  SIZE 29.680 BY 8.225 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.930 1.070 3.190 1.430 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.560 3.100 21.320 3.860 ;
    END
  END OUT
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.890 0.890 1.840 1.190 ;
    END
  END VDDL
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 13.160 7.805 29.060 8.165 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 13.160 0.050 21.760 0.410 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 21.760 0.050 21.760 0.410 22.010 0.410 22.010 1.060 22.310 1.060 22.310 0.050 ;
      POLYGON 3.550 0.630 3.550 1.090 3.410 1.090 3.410 1.380 3.710 1.380 3.710 0.630 ;
      POLYGON 9.640 0.610 9.640 1.815 9.240 1.815 9.240 2.105 9.800 2.105 9.800 0.610 ;
      RECT 8.760 1.795 9.020 2.155 ;
      RECT 1.030 1.190 1.190 2.185 ;
      POLYGON 1.540 1.530 1.540 2.385 1.460 2.385 1.460 2.675 1.700 2.675 1.700 1.530 ;
      RECT 0.980 2.365 1.240 2.725 ;
      POLYGON 11.020 0.610 11.020 2.435 10.620 2.435 10.620 2.725 12.840 2.725 12.840 0.610 12.680 0.610 12.680 2.435 11.180 2.435 11.180 0.610 ;
      RECT 10.140 2.415 10.400 2.775 ;
      RECT 13.230 0.410 13.390 2.850 ;
      RECT 14.890 0.410 15.050 2.850 ;
      RECT 16.550 0.410 16.710 2.850 ;
      RECT 18.210 0.410 18.370 2.850 ;
      RECT 19.870 0.410 20.030 2.850 ;
      RECT 21.530 0.410 21.690 2.850 ;
      RECT 0.050 0.050 13.160 0.410 ;
      RECT 2.980 0.410 3.140 0.890 ;
      RECT 8.810 0.410 8.970 1.615 ;
      RECT 10.190 0.410 10.350 2.235 ;
      RECT 11.850 0.410 12.010 2.235 ;
      RECT 4.390 0.410 4.550 2.890 ;
      RECT 6.050 0.410 6.210 2.890 ;
      RECT 6.600 0.410 6.760 2.890 ;
      RECT 8.260 0.410 8.420 2.890 ;
      RECT 0.050 0.410 0.410 2.945 ;
      RECT 2.320 0.410 2.680 2.945 ;
      RECT 0.050 2.945 2.680 3.305 ;
      POLYGON 5.220 0.610 5.220 3.090 4.820 3.090 4.820 3.380 5.380 3.380 5.380 0.610 ;
      POLYGON 7.430 0.610 7.430 3.090 7.030 3.090 7.030 3.380 7.590 3.380 7.590 0.610 ;
      RECT 13.180 3.030 13.440 3.390 ;
      RECT 4.340 3.070 4.600 3.430 ;
      RECT 6.550 3.070 6.810 3.430 ;
      RECT 2.430 3.610 9.035 3.830 ;
      POLYGON 13.180 3.570 13.180 3.640 9.615 3.640 9.615 3.860 13.180 3.860 13.180 3.930 13.440 3.930 13.440 3.860 13.455 3.860 13.455 3.640 13.440 3.640 13.440 3.570 ;
      RECT 0.965 4.010 4.615 4.230 ;
      RECT 7.915 4.110 10.415 4.330 ;
      RECT 0.625 4.510 7.285 4.730 ;
      RECT 8.800 4.510 9.060 4.870 ;
      RECT 1.425 4.910 6.825 5.130 ;
      RECT 7.470 4.910 7.730 5.270 ;
      RECT 1.375 5.410 3.130 5.630 ;
      RECT 5.195 5.410 6.860 5.630 ;
      POLYGON 7.950 4.960 7.950 5.250 8.300 5.250 8.300 5.865 8.460 5.865 8.460 4.960 ;
      RECT 0.640 5.810 0.900 6.170 ;
      RECT 1.985 5.810 2.245 6.170 ;
      RECT 4.055 5.810 4.315 6.170 ;
      RECT 6.125 5.810 6.385 6.170 ;
      POLYGON 1.120 5.860 1.120 6.150 1.485 6.150 1.485 6.650 1.645 6.650 1.645 5.860 ;
      POLYGON 6.605 5.860 6.605 6.150 6.970 6.150 6.970 6.650 7.130 6.650 7.130 5.860 ;
      POLYGON 2.465 5.860 2.465 6.150 3.215 6.150 3.215 7.005 3.375 7.005 3.375 5.860 ;
      POLYGON 4.535 5.860 4.535 6.150 5.285 6.150 5.285 7.005 5.445 7.005 5.445 5.860 ;
      RECT 14.060 0.610 14.220 3.050 ;
      RECT 15.720 0.610 15.880 3.050 ;
      RECT 17.380 0.610 17.540 3.050 ;
      RECT 19.040 0.610 19.200 3.050 ;
      RECT 20.700 0.610 20.860 3.050 ;
      RECT 13.675 3.050 28.210 3.100 ;
      RECT 13.675 3.100 20.560 3.860 ;
      RECT 21.320 3.100 28.210 3.860 ;
      RECT 13.675 3.860 28.210 3.910 ;
      RECT 14.010 3.910 14.170 7.210 ;
      RECT 15.570 3.910 15.730 7.210 ;
      RECT 17.130 3.910 17.290 7.210 ;
      RECT 18.690 3.910 18.850 7.210 ;
      RECT 20.250 3.910 20.410 7.210 ;
      RECT 21.810 3.910 21.970 7.210 ;
      RECT 23.370 3.910 23.530 7.210 ;
      RECT 24.930 3.910 25.090 7.210 ;
      RECT 26.490 3.910 26.650 7.210 ;
      RECT 28.050 3.910 28.210 7.210 ;
      POLYGON 2.035 6.350 2.035 7.495 3.785 7.495 3.785 7.205 2.195 7.205 2.195 6.350 ;
      POLYGON 4.105 6.350 4.105 7.495 5.855 7.495 5.855 7.205 4.265 7.205 4.265 6.350 ;
      POLYGON 9.280 4.560 9.280 4.850 9.630 4.850 9.630 7.605 9.790 7.605 9.790 4.850 11.190 4.850 11.190 7.605 11.350 7.605 11.350 4.560 ;
      RECT 13.230 4.110 13.390 7.805 ;
      RECT 14.790 4.110 14.950 7.805 ;
      RECT 16.350 4.110 16.510 7.805 ;
      RECT 17.910 4.110 18.070 7.805 ;
      RECT 19.470 4.110 19.630 7.805 ;
      RECT 21.030 4.110 21.190 7.805 ;
      RECT 22.590 4.110 22.750 7.805 ;
      RECT 24.150 4.110 24.310 7.805 ;
      RECT 25.710 4.110 25.870 7.805 ;
      RECT 27.270 4.110 27.430 7.805 ;
      RECT 28.830 4.110 28.990 7.805 ;
      POLYGON 8.850 5.050 8.850 7.805 7.680 7.805 7.680 5.450 7.520 5.450 7.520 7.805 6.335 7.805 6.335 6.350 6.175 6.350 6.175 7.805 0.850 7.805 0.850 6.350 0.690 6.350 0.690 7.805 0.620 7.805 0.620 8.165 13.160 8.165 13.160 7.805 12.750 7.805 12.750 5.050 12.450 5.050 12.450 7.805 12.130 7.805 12.130 5.050 11.970 5.050 11.970 7.805 10.570 7.805 10.570 5.050 10.410 5.050 10.410 7.805 9.010 7.805 9.010 5.050 ;
    LAYER Metal2 ;
      RECT 4.830 3.090 5.030 3.865 ;
      RECT 8.790 1.830 8.990 3.865 ;
      RECT 10.630 2.435 10.830 3.895 ;
      RECT 1.010 2.400 1.210 4.265 ;
      RECT 2.960 1.105 3.160 4.265 ;
      RECT 4.370 3.105 4.570 4.265 ;
      RECT 13.210 3.065 13.410 4.325 ;
      RECT 9.250 1.815 9.450 4.365 ;
      RECT 10.170 2.450 10.370 4.365 ;
      RECT 7.040 3.090 7.240 4.765 ;
      RECT 8.830 4.075 9.030 4.835 ;
      RECT 9.660 3.605 9.860 4.850 ;
      RECT 1.470 2.385 1.670 5.165 ;
      RECT 3.420 1.090 3.620 5.165 ;
      RECT 6.580 3.105 6.780 5.165 ;
      RECT 7.500 3.575 7.700 5.235 ;
      RECT 7.960 4.075 8.160 5.250 ;
      RECT 0.670 4.475 0.870 6.135 ;
      RECT 2.015 3.975 2.215 6.135 ;
      RECT 4.085 4.875 4.285 6.135 ;
      RECT 6.155 3.575 6.355 6.135 ;
      RECT 1.420 5.375 1.620 6.150 ;
      RECT 2.475 3.575 2.675 6.150 ;
      RECT 4.545 4.475 4.745 6.150 ;
      RECT 6.615 5.375 6.815 6.150 ;
      RECT 2.885 5.375 3.085 7.495 ;
      RECT 5.240 5.375 5.440 7.495 ;
  END
END split_input

END LIBRARY
