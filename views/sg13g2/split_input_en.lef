# split_input_en on sg13g2: abstract of the built layout (zapshift views); SIZE = drawn boundary, pins = labelled pin shapes, OBS = other metal
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO split_input_en
  CLASS BLOCK ;
  FOREIGN split_input_en ;
  ORIGIN -0.000 -0.000 ;
  SIZE 25.420 BY 12.820 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.050 1.600 5.310 1.960 ;
    END
  END IN
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.450 1.090 6.710 1.450 ;
    END
  END EN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.300 5.470 20.300 6.470 ;
    END
  END OUT
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.890 0.890 3.960 1.190 ;
    END
  END VDDL
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 14.360 12.400 24.800 12.760 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 14.360 0.050 18.810 0.410 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 18.810 0.050 18.810 0.410 19.060 0.410 19.060 1.060 19.360 1.060 19.360 0.050 ;
      POLYGON 7.010 0.610 7.010 1.110 6.930 1.110 6.930 1.400 7.170 1.400 7.170 0.610 ;
      POLYGON 8.070 0.610 8.070 1.110 7.990 1.110 7.990 1.400 8.230 1.400 8.230 0.610 ;
      POLYGON 5.100 0.630 5.100 1.420 5.260 1.420 5.260 0.920 6.180 0.920 6.180 0.630 ;
      RECT 7.510 1.090 7.770 1.450 ;
      POLYGON 12.500 0.610 12.500 1.410 12.100 1.410 12.100 1.700 12.660 1.700 12.660 0.610 ;
      RECT 11.620 1.390 11.880 1.750 ;
      RECT 1.030 1.190 1.190 1.830 ;
      RECT 2.090 1.190 2.250 1.830 ;
      POLYGON 5.610 1.120 5.610 1.620 5.530 1.620 5.530 1.910 5.770 1.910 5.770 1.120 ;
      RECT 3.150 1.190 3.310 2.130 ;
      POLYGON 1.540 1.530 1.540 2.030 1.460 2.030 1.460 2.320 1.700 2.320 1.700 1.530 ;
      POLYGON 2.600 1.530 2.600 2.030 2.520 2.030 2.520 2.320 2.760 2.320 2.760 1.530 ;
      RECT 5.905 2.140 7.185 2.360 ;
      RECT 0.980 2.010 1.240 2.370 ;
      RECT 2.040 2.010 2.300 2.370 ;
      POLYGON 3.660 1.530 3.660 2.330 3.580 2.330 3.580 2.620 3.820 2.620 3.820 1.530 ;
      RECT 3.100 2.310 3.360 2.670 ;
      RECT 0.965 3.470 5.325 3.690 ;
      RECT 2.025 3.870 6.725 4.090 ;
      RECT 4.485 4.370 6.515 4.590 ;
      RECT 14.430 0.410 14.590 5.010 ;
      RECT 16.090 0.410 16.250 5.010 ;
      RECT 17.750 0.410 17.910 5.010 ;
      RECT 0.050 0.050 14.360 0.410 ;
      RECT 6.500 0.410 6.660 0.910 ;
      RECT 7.560 0.410 7.720 0.910 ;
      RECT 11.670 0.410 11.830 1.210 ;
      RECT 0.050 0.410 0.410 2.890 ;
      RECT 4.440 0.410 4.800 2.890 ;
      RECT 0.050 2.890 4.800 3.250 ;
      RECT 8.910 0.410 9.070 4.840 ;
      RECT 10.290 0.410 10.450 4.840 ;
      RECT 13.050 0.410 13.210 5.110 ;
      POLYGON 9.740 0.610 9.740 5.040 9.340 5.040 9.340 5.330 9.900 5.330 9.900 0.610 ;
      POLYGON 11.120 0.610 11.120 5.040 10.720 5.040 10.720 5.330 11.280 5.330 11.280 0.610 ;
      RECT 8.860 5.020 9.120 5.380 ;
      RECT 10.240 5.020 10.500 5.380 ;
      RECT 14.380 5.190 14.640 5.550 ;
      POLYGON 13.880 0.610 13.880 5.310 13.480 5.310 13.480 5.600 14.040 5.600 14.040 0.610 ;
      RECT 13.000 5.290 13.260 5.650 ;
      RECT 0.625 5.560 10.515 5.780 ;
      RECT 1.375 6.060 10.975 6.280 ;
      RECT 1.785 6.460 3.045 6.680 ;
      RECT 3.545 6.460 9.135 6.680 ;
      POLYGON 14.380 6.390 14.380 6.460 9.715 6.460 9.715 6.680 14.380 6.680 14.380 6.750 14.640 6.750 14.640 6.680 14.655 6.680 14.655 6.460 14.640 6.460 14.640 6.390 ;
      RECT 2.295 6.860 11.895 7.080 ;
      RECT 0.640 6.860 0.900 7.220 ;
      RECT 7.485 7.260 13.275 7.480 ;
      RECT 2.310 7.260 2.570 7.620 ;
      RECT 4.040 7.260 4.300 7.620 ;
      RECT 5.370 7.260 5.630 7.620 ;
      POLYGON 1.120 6.910 1.120 7.200 1.470 7.200 1.470 8.000 1.630 8.000 1.630 6.910 ;
      RECT 7.040 7.660 7.300 8.020 ;
      RECT 8.370 7.660 8.630 8.020 ;
      POLYGON 2.790 7.310 2.790 7.600 3.540 7.600 3.540 8.400 3.700 8.400 3.700 7.310 ;
      POLYGON 4.520 7.310 4.520 7.600 4.870 7.600 4.870 8.400 5.030 8.400 5.030 7.310 ;
      POLYGON 5.850 7.310 5.850 7.600 6.200 7.600 6.200 8.400 6.360 8.400 6.360 7.310 ;
      POLYGON 0.690 7.400 0.690 8.490 2.040 8.490 2.040 8.200 0.850 8.200 0.850 7.400 ;
      POLYGON 5.420 7.800 5.420 8.890 6.770 8.890 6.770 8.600 5.580 8.600 5.580 7.800 ;
      POLYGON 7.520 7.710 7.520 8.000 7.870 8.000 7.870 9.700 8.030 9.700 8.030 7.710 ;
      RECT 15.260 0.610 15.420 5.210 ;
      RECT 16.920 0.610 17.080 5.210 ;
      RECT 18.580 0.610 18.740 5.210 ;
      RECT 14.875 5.210 24.730 5.470 ;
      RECT 14.875 5.470 19.300 6.470 ;
      RECT 20.300 5.470 24.730 6.470 ;
      RECT 14.875 6.470 24.730 6.730 ;
      RECT 15.210 6.730 15.370 11.930 ;
      RECT 16.770 6.730 16.930 11.930 ;
      RECT 18.330 6.730 18.490 11.930 ;
      RECT 19.890 6.730 20.050 11.930 ;
      RECT 21.450 6.730 21.610 11.930 ;
      RECT 23.010 6.730 23.170 11.930 ;
      RECT 24.570 6.730 24.730 11.930 ;
      POLYGON 8.850 7.710 8.850 8.000 9.200 8.000 9.200 12.200 9.360 12.200 9.360 8.000 10.760 8.000 10.760 12.200 10.920 12.200 10.920 7.710 ;
      RECT 14.430 6.930 14.590 12.400 ;
      RECT 15.990 6.930 16.150 12.400 ;
      RECT 17.550 6.930 17.710 12.400 ;
      RECT 19.110 6.930 19.270 12.400 ;
      RECT 20.670 6.930 20.830 12.400 ;
      RECT 22.230 6.930 22.390 12.400 ;
      RECT 23.790 6.930 23.950 12.400 ;
      POLYGON 11.240 7.660 11.240 12.400 10.140 12.400 10.140 8.200 9.980 8.200 9.980 12.400 8.580 12.400 8.580 8.200 8.420 8.200 8.420 12.400 7.250 12.400 7.250 8.200 7.090 8.200 7.090 12.400 4.250 12.400 4.250 7.800 4.090 7.800 4.090 12.400 2.520 12.400 2.520 7.800 2.360 7.800 2.360 12.400 0.620 12.400 0.620 12.760 14.360 12.760 14.360 12.400 11.540 12.400 11.540 7.660 ;
    LAYER Metal2 ;
      RECT 5.950 0.630 6.150 2.395 ;
      RECT 6.940 1.110 7.140 2.395 ;
      RECT 1.010 2.045 1.210 3.725 ;
      RECT 5.080 1.635 5.280 3.725 ;
      RECT 2.070 2.045 2.270 4.125 ;
      RECT 6.480 1.125 6.680 4.125 ;
      RECT 1.470 2.030 1.670 5.815 ;
      RECT 2.530 2.030 2.730 5.815 ;
      RECT 3.130 2.345 3.330 5.815 ;
      RECT 5.540 1.620 5.740 5.815 ;
      RECT 7.540 1.125 7.740 5.815 ;
      RECT 10.270 5.055 10.470 5.815 ;
      RECT 10.730 5.040 10.930 6.315 ;
      RECT 3.590 2.330 3.790 6.715 ;
      RECT 8.000 1.110 8.200 6.715 ;
      RECT 8.890 5.055 9.090 6.715 ;
      RECT 13.490 5.310 13.690 6.715 ;
      RECT 9.350 5.040 9.550 7.115 ;
      RECT 11.650 1.425 11.850 7.115 ;
      RECT 14.410 5.225 14.610 7.145 ;
      RECT 0.670 5.525 0.870 7.185 ;
      RECT 1.420 6.025 1.620 7.200 ;
      RECT 12.110 1.410 12.310 7.515 ;
      RECT 13.030 5.325 13.230 7.515 ;
      RECT 2.340 6.825 2.540 7.585 ;
      RECT 4.070 6.025 4.270 7.585 ;
      RECT 5.400 6.425 5.600 7.585 ;
      RECT 2.800 6.425 3.000 7.600 ;
      RECT 4.530 4.335 4.730 7.600 ;
      RECT 5.860 6.825 6.060 7.600 ;
      RECT 7.070 6.825 7.270 7.985 ;
      RECT 8.400 7.225 8.600 7.985 ;
      RECT 7.530 7.225 7.730 8.000 ;
      RECT 9.760 6.425 9.960 8.000 ;
      RECT 1.830 6.425 2.030 8.490 ;
      RECT 6.270 4.335 6.470 8.890 ;
  END
END split_input_en

END LIBRARY
