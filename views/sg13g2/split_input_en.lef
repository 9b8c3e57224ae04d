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
      POLYGON 12.500 0.610 12.500 2.810 12.100 2.810 12.100 3.100 12.660 3.100 12.660 0.610 ;
      RECT 11.620 2.790 11.880 3.150 ;
      RECT 0.965 3.470 5.325 3.690 ;
      RECT 2.025 3.870 6.725 4.090 ;
      RECT 14.430 0.410 14.590 5.010 ;
      RECT 16.090 0.410 16.250 5.010 ;
      RECT 17.750 0.410 17.910 5.010 ;
      RECT 0.050 0.050 14.360 0.410 ;
      RECT 6.500 0.410 6.660 0.910 ;
      RECT 7.560 0.410 7.720 0.910 ;
      RECT 11.670 0.410 11.830 2.610 ;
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
      RECT 1.085 6.060 10.975 6.280 ;
      RECT 1.495 6.460 3.045 6.680 ;
      RECT 3.545 6.460 9.135 6.680 ;
      POLYGON 14.380 6.390 14.380 6.460 9.715 6.460 9.715 6.680 14.380 6.680 14.380 6.750 14.640 6.750 14.640 6.680 14.655 6.680 14.655 6.460 14.640 6.460 14.640 6.390 ;
      RECT 2.295 6.860 11.895 7.080 ;
      RECT 0.640 6.860 0.900 7.220 ;
      RECT 3.785 7.260 6.245 7.480 ;
      RECT 7.285 7.260 13.275 7.480 ;
      RECT 2.310 7.260 2.570 7.620 ;
      POLYGON 1.120 6.910 1.120 7.200 1.470 7.200 1.470 7.700 1.630 7.700 1.630 6.910 ;
      RECT 4.960 7.660 5.220 8.020 ;
      RECT 5.510 7.660 5.770 8.020 ;
      RECT 6.840 7.660 7.100 8.020 ;
      RECT 8.170 7.660 8.430 8.020 ;
      POLYGON 0.690 7.400 0.690 8.190 2.040 8.190 2.040 7.900 0.850 7.900 0.850 7.400 ;
      POLYGON 2.790 7.310 2.790 7.600 3.340 7.600 3.340 8.400 3.500 8.400 3.500 7.310 ;
      POLYGON 4.230 7.710 4.230 8.800 4.390 8.800 4.390 8.000 4.740 8.000 4.740 7.710 ;
      POLYGON 5.990 7.710 5.990 8.000 6.340 8.000 6.340 8.800 6.500 8.800 6.500 7.710 ;
      POLYGON 7.320 7.710 7.320 8.000 7.670 8.000 7.670 8.800 7.830 8.800 7.830 7.710 ;
      POLYGON 5.010 8.200 5.010 9.000 3.820 9.000 3.820 9.290 5.170 9.290 5.170 8.200 ;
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
      POLYGON 8.650 7.710 8.650 8.000 9.000 8.000 9.000 12.200 9.160 12.200 9.160 8.000 10.560 8.000 10.560 12.200 10.720 12.200 10.720 7.710 ;
      RECT 14.430 6.930 14.590 12.400 ;
      RECT 15.990 6.930 16.150 12.400 ;
      RECT 17.550 6.930 17.710 12.400 ;
      RECT 19.110 6.930 19.270 12.400 ;
      RECT 20.670 6.930 20.830 12.400 ;
      RECT 22.230 6.930 22.390 12.400 ;
      RECT 23.790 6.930 23.950 12.400 ;
      POLYGON 11.040 7.660 11.040 12.400 9.940 12.400 9.940 8.200 9.780 8.200 9.780 12.400 8.380 12.400 8.380 8.200 8.220 8.200 8.220 12.400 7.050 12.400 7.050 8.200 6.890 8.200 6.890 12.400 5.720 12.400 5.720 8.200 5.560 8.200 5.560 12.400 2.520 12.400 2.520 7.800 2.360 7.800 2.360 12.400 0.620 12.400 0.620 12.760 14.360 12.760 14.360 12.400 11.340 12.400 11.340 7.660 ;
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
      RECT 11.650 2.825 11.850 7.115 ;
      RECT 14.410 5.225 14.610 7.145 ;
      RECT 0.670 5.525 0.870 7.185 ;
      RECT 1.130 6.025 1.330 7.200 ;
      RECT 12.110 2.810 12.310 7.515 ;
      RECT 13.030 5.325 13.230 7.515 ;
      RECT 2.340 6.825 2.540 7.585 ;
      RECT 2.800 6.425 3.000 7.600 ;
      RECT 4.990 6.425 5.190 7.985 ;
      RECT 5.540 6.025 5.740 7.985 ;
      RECT 6.870 6.825 7.070 7.985 ;
      RECT 8.200 7.225 8.400 7.985 ;
      RECT 4.240 6.825 4.440 8.000 ;
      RECT 6.000 7.225 6.200 8.000 ;
      RECT 7.330 7.225 7.530 8.000 ;
      RECT 9.760 6.425 9.960 8.000 ;
      RECT 1.540 6.425 1.740 8.190 ;
      RECT 3.830 7.225 4.030 9.290 ;
  END
END split_input_en

END LIBRARY
