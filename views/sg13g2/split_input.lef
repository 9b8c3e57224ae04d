# split_input on sg13g2: abstract of the built layout (zapshift views); SIZE = drawn boundary, pins = labelled pin shapes, OBS = other metal
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO split_input
  CLASS BLOCK ;
  FOREIGN split_input ;
  ORIGIN -0.000 -0.000 ;
  SIZE 28.010 BY 8.895 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.930 1.090 3.190 1.450 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.585 3.835 20.515 4.765 ;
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
        RECT 12.270 8.475 27.390 8.835 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 12.270 0.050 18.380 0.410 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 18.380 0.050 18.380 0.410 18.630 0.410 18.630 1.060 18.930 1.060 18.930 0.050 ;
      POLYGON 3.490 0.610 3.490 1.110 3.410 1.110 3.410 1.400 3.650 1.400 3.650 0.610 ;
      POLYGON 9.580 0.610 9.580 1.620 9.180 1.620 9.180 1.910 9.740 1.910 9.740 0.610 ;
      RECT 8.700 1.600 8.960 1.960 ;
      RECT 1.030 1.190 1.190 2.160 ;
      POLYGON 1.540 1.530 1.540 2.360 1.460 2.360 1.460 2.650 1.700 2.650 1.700 1.530 ;
      RECT 0.980 2.340 1.240 2.700 ;
      POLYGON 10.960 0.610 10.960 2.870 10.560 2.870 10.560 3.160 11.120 3.160 11.120 0.610 ;
      RECT 10.080 2.850 10.340 3.210 ;
      RECT 0.050 0.050 12.270 0.410 ;
      RECT 2.980 0.410 3.140 0.910 ;
      RECT 8.750 0.410 8.910 1.420 ;
      RECT 10.130 0.410 10.290 2.670 ;
      RECT 11.790 0.410 11.950 2.670 ;
      RECT 0.050 0.410 0.410 2.920 ;
      RECT 2.320 0.410 2.680 2.920 ;
      RECT 4.330 0.410 4.490 2.930 ;
      RECT 5.990 0.410 6.150 2.930 ;
      RECT 6.540 0.410 6.700 2.930 ;
      RECT 8.200 0.410 8.360 2.930 ;
      RECT 0.050 2.920 2.680 3.280 ;
      POLYGON 5.160 0.610 5.160 3.130 4.760 3.130 4.760 3.420 5.320 3.420 5.320 0.610 ;
      POLYGON 7.370 0.610 7.370 3.130 6.970 3.130 6.970 3.420 7.530 3.420 7.530 0.610 ;
      RECT 4.280 3.110 4.540 3.470 ;
      RECT 6.490 3.110 6.750 3.470 ;
      RECT 12.340 0.410 12.500 3.585 ;
      RECT 14.000 0.410 14.160 3.585 ;
      RECT 15.660 0.410 15.820 3.585 ;
      RECT 17.320 0.410 17.480 3.585 ;
      RECT 1.960 3.650 8.975 3.870 ;
      RECT 12.290 3.765 12.550 4.125 ;
      RECT 1.425 4.150 7.175 4.370 ;
      RECT 7.895 4.150 10.355 4.370 ;
      POLYGON 12.290 4.480 12.290 4.550 9.585 4.550 9.585 4.770 12.290 4.770 12.290 4.840 12.550 4.840 12.550 4.770 12.565 4.770 12.565 4.550 12.550 4.550 12.550 4.480 ;
      RECT 1.410 4.650 6.025 4.870 ;
      RECT 7.450 4.550 7.710 4.910 ;
      RECT 8.780 4.950 9.040 5.310 ;
      RECT 0.965 5.150 6.765 5.370 ;
      POLYGON 7.930 4.600 7.930 4.890 8.280 4.890 8.280 5.390 8.440 5.390 8.440 4.600 ;
      RECT 0.655 5.650 3.615 5.870 ;
      RECT 2.420 6.050 5.615 6.270 ;
      RECT 1.425 6.050 1.685 6.410 ;
      RECT 1.975 6.450 2.235 6.810 ;
      RECT 4.830 6.450 5.090 6.810 ;
      RECT 6.900 6.450 7.160 6.810 ;
      POLYGON 0.690 6.100 0.690 6.890 0.850 6.890 0.850 6.390 1.205 6.390 1.205 6.100 ;
      POLYGON 2.455 6.500 2.455 6.790 2.810 6.790 2.810 7.290 2.970 7.290 2.970 6.500 ;
      POLYGON 3.700 6.500 3.700 7.760 3.860 7.760 3.860 6.790 4.610 6.790 4.610 6.500 ;
      POLYGON 5.770 6.500 5.770 7.760 5.930 7.760 5.930 6.790 6.680 6.790 6.680 6.500 ;
      RECT 13.170 0.610 13.330 3.785 ;
      RECT 14.830 0.610 14.990 3.785 ;
      RECT 16.490 0.610 16.650 3.785 ;
      RECT 18.150 0.610 18.310 3.785 ;
      RECT 12.785 3.785 27.320 3.835 ;
      RECT 12.785 3.835 19.585 4.765 ;
      RECT 20.515 3.835 27.320 4.765 ;
      RECT 12.785 4.765 27.320 4.820 ;
      RECT 13.120 4.820 13.280 8.215 ;
      RECT 14.680 4.820 14.840 8.215 ;
      RECT 16.240 4.820 16.400 8.215 ;
      RECT 17.800 4.820 17.960 8.215 ;
      RECT 19.360 4.820 19.520 8.215 ;
      RECT 20.920 4.820 21.080 8.215 ;
      RECT 22.480 4.820 22.640 8.215 ;
      RECT 24.040 4.820 24.200 8.215 ;
      RECT 25.600 4.820 25.760 8.215 ;
      RECT 27.160 4.820 27.320 8.215 ;
      POLYGON 4.880 6.990 4.880 7.960 3.290 7.960 3.290 8.250 5.040 8.250 5.040 6.990 ;
      POLYGON 6.950 6.990 6.950 7.960 5.360 7.960 5.360 8.250 7.110 8.250 7.110 6.990 ;
      POLYGON 9.260 5.000 9.260 5.290 9.610 5.290 9.610 8.275 9.770 8.275 9.770 5.290 11.170 5.290 11.170 8.275 11.330 8.275 11.330 5.000 ;
      RECT 12.340 5.020 12.500 8.475 ;
      RECT 13.900 5.020 14.060 8.475 ;
      RECT 15.460 5.020 15.620 8.475 ;
      RECT 17.020 5.020 17.180 8.475 ;
      RECT 18.580 5.020 18.740 8.475 ;
      RECT 20.140 5.020 20.300 8.475 ;
      RECT 21.700 5.020 21.860 8.475 ;
      RECT 23.260 5.020 23.420 8.475 ;
      RECT 24.820 5.020 24.980 8.475 ;
      RECT 26.380 5.020 26.540 8.475 ;
      POLYGON 7.500 5.090 7.500 8.475 2.185 8.475 2.185 6.990 2.025 6.990 2.025 8.475 1.635 8.475 1.635 6.590 1.475 6.590 1.475 8.475 0.620 8.475 0.620 8.835 12.270 8.835 12.270 8.475 11.950 8.475 11.950 5.090 11.650 5.090 11.650 8.475 10.550 8.475 10.550 5.490 10.390 5.490 10.390 8.475 8.990 8.475 8.990 5.490 8.830 5.490 8.830 8.475 7.660 8.475 7.660 5.090 ;
    LAYER Metal2 ;
      RECT 6.980 3.130 7.180 3.905 ;
      RECT 8.730 1.635 8.930 3.905 ;
      RECT 1.470 2.360 1.670 4.405 ;
      RECT 3.420 1.110 3.620 4.405 ;
      RECT 4.310 3.145 4.510 4.405 ;
      RECT 9.220 1.620 9.420 4.405 ;
      RECT 10.110 2.885 10.310 4.405 ;
      RECT 10.570 2.870 10.770 4.805 ;
      RECT 7.480 3.615 7.680 4.875 ;
      RECT 7.940 4.115 8.140 4.890 ;
      RECT 4.770 3.130 4.970 4.905 ;
      RECT 12.320 3.800 12.520 5.235 ;
      RECT 8.810 4.115 9.010 5.275 ;
      RECT 9.630 4.515 9.830 5.290 ;
      RECT 1.010 2.375 1.210 5.405 ;
      RECT 2.960 1.125 3.160 5.405 ;
      RECT 6.520 3.145 6.720 5.405 ;
      RECT 1.455 4.615 1.655 6.375 ;
      RECT 0.700 5.615 0.900 6.390 ;
      RECT 2.005 3.615 2.205 6.775 ;
      RECT 4.860 5.115 5.060 6.775 ;
      RECT 6.930 4.115 7.130 6.775 ;
      RECT 2.465 6.015 2.665 6.790 ;
      RECT 3.830 3.615 4.030 6.790 ;
      RECT 5.780 4.615 5.980 6.790 ;
      RECT 3.370 5.615 3.570 8.250 ;
      RECT 5.370 6.015 5.570 8.250 ;
  END
END split_input

END LIBRARY
