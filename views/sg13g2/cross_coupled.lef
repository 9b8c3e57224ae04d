# cross_coupled on sg13g2: abstract of the built layout (zapshift views); SIZE = drawn boundary, pins = labelled pin shapes, OBS = other metal
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cross_coupled
  CLASS BLOCK ;
  FOREIGN cross_coupled ;
  ORIGIN 0.050 0.320 ;
  SIZE 25.750 BY 14.635 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.650 1.455 0.910 1.715 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.830 5.405 21.310 5.665 ;
    END
  END OUT
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.840 8.825 2.090 9.325 ;
    END
  END VDDL
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 24.280 13.195 25.080 13.695 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.025 0.760 0.525 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 18.660 0.950 18.820 5.405 ;
      RECT 20.320 0.950 20.480 5.405 ;
      POLYGON 4.420 5.385 4.420 5.645 4.440 5.645 4.440 6.175 4.660 6.175 4.660 5.645 4.680 5.645 4.680 5.385 ;
      POLYGON 7.110 5.385 7.110 5.645 7.130 5.645 7.130 6.635 7.350 6.635 7.350 5.645 7.370 5.645 7.370 5.385 ;
      POLYGON 0.670 1.715 0.670 7.335 0.650 7.335 0.650 7.595 0.910 7.595 0.910 7.335 0.890 7.335 0.890 1.715 ;
      POLYGON 6.400 5.885 6.400 7.335 6.380 7.335 6.380 7.595 6.640 7.595 6.640 7.335 6.620 7.335 6.620 5.885 ;
      POLYGON 8.610 6.805 8.610 7.335 8.590 7.335 8.590 7.595 8.850 7.595 8.850 7.335 8.830 7.335 8.830 6.805 ;
      POLYGON 17.350 5.385 17.350 5.645 17.370 5.645 17.370 7.335 17.350 7.335 17.350 7.595 17.610 7.595 17.610 7.335 17.590 7.335 17.590 5.645 17.610 5.645 17.610 5.385 ;
      POLYGON 1.640 0.975 1.640 1.475 1.130 1.475 1.130 1.635 1.110 1.635 1.110 7.415 1.130 7.415 1.130 7.575 1.640 7.575 1.640 8.375 1.800 8.375 1.800 7.315 1.330 7.315 1.330 1.735 1.800 1.735 1.800 0.975 ;
      POLYGON 5.730 0.975 5.730 5.405 4.900 5.405 4.900 5.565 4.880 5.565 4.880 7.315 4.820 7.315 4.820 8.375 4.980 8.375 4.980 7.575 6.160 7.575 6.160 7.315 5.100 7.315 5.100 5.665 6.720 5.665 6.720 5.405 5.890 5.405 5.890 0.975 ;
      POLYGON 8.420 0.975 8.420 5.405 7.590 5.405 7.590 5.565 7.570 5.565 7.570 7.315 7.030 7.315 7.030 8.375 7.190 8.375 7.190 7.575 8.370 7.575 8.370 7.315 7.790 7.315 7.790 5.665 9.410 5.665 9.410 5.405 8.580 5.405 8.580 0.975 ;
      RECT 1.130 7.775 1.290 8.825 ;
      POLYGON 13.980 5.260 13.980 5.520 14.000 5.520 14.000 8.695 13.980 8.695 13.980 8.955 14.240 8.955 14.240 8.695 14.220 8.695 14.220 5.520 14.240 5.520 14.240 5.260 ;
      POLYGON 10.260 2.130 10.260 2.390 10.280 2.390 10.280 9.675 10.260 9.675 10.260 9.935 10.520 9.935 10.520 9.675 10.500 9.675 10.500 2.390 10.520 2.390 10.520 2.130 ;
      POLYGON 12.120 2.130 12.120 2.390 12.140 2.390 12.140 9.675 12.120 9.675 12.120 9.935 12.380 9.935 12.380 9.675 12.360 9.675 12.360 2.390 12.380 2.390 12.380 2.130 ;
      POLYGON 9.710 0.000 9.710 0.025 0.760 0.025 0.760 0.525 1.130 0.525 1.130 1.275 1.290 1.275 1.290 0.525 2.570 0.525 2.570 9.805 0.360 9.805 0.360 0.525 0.000 0.525 0.000 10.165 2.930 10.165 2.930 0.525 4.900 0.525 4.900 5.205 5.060 5.205 5.060 0.525 6.560 0.525 6.560 5.205 6.720 5.205 6.720 0.525 7.590 0.525 7.590 5.205 7.750 5.205 7.750 0.525 9.250 0.525 9.250 5.205 9.410 5.205 9.410 0.525 10.010 0.525 10.010 0.500 10.740 0.500 10.740 1.950 10.900 1.950 10.900 0.500 11.570 0.500 11.570 1.950 11.730 1.950 11.730 0.500 12.600 0.500 12.600 1.950 12.760 1.950 12.760 0.500 14.460 0.500 14.460 5.080 14.620 5.080 14.620 0.500 17.830 0.500 17.830 5.205 17.990 5.205 17.990 0.500 19.490 0.500 19.490 5.205 19.650 5.205 19.650 0.500 21.150 0.500 21.150 5.205 21.310 5.205 21.310 0.500 25.080 0.500 25.080 0.000 ;
      POLYGON 13.430 0.950 13.430 2.150 12.600 2.150 12.600 2.310 12.580 2.310 12.580 9.755 12.600 9.755 12.600 9.915 13.380 9.915 13.380 12.745 13.540 12.745 13.540 9.655 12.800 9.655 12.800 2.410 13.590 2.410 13.590 0.950 ;
      POLYGON 15.290 0.950 15.290 5.280 14.460 5.280 14.460 5.440 14.440 5.440 14.440 8.775 14.460 8.775 14.460 8.935 15.240 8.935 15.240 12.745 15.400 12.745 15.400 8.935 16.800 8.935 16.800 12.745 16.960 12.745 16.960 8.675 14.660 8.675 14.660 5.540 15.450 5.540 15.450 0.950 ;
      POLYGON 17.810 5.565 17.810 7.415 17.830 7.415 17.830 7.575 18.610 7.575 18.610 12.745 18.770 12.745 18.770 7.575 20.170 7.575 20.170 12.745 20.330 12.745 20.330 7.575 21.730 7.575 21.730 12.745 21.890 12.745 21.890 7.575 23.290 7.575 23.290 12.745 23.450 12.745 23.450 7.575 24.850 7.575 24.850 12.745 25.010 12.745 25.010 7.315 18.030 7.315 18.030 5.665 17.830 5.665 17.830 5.565 ;
      POLYGON 6.000 7.775 6.000 8.825 4.750 8.825 4.750 9.325 9.710 9.325 9.710 13.695 24.280 13.695 24.280 13.195 24.230 13.195 24.230 7.775 24.070 7.775 24.070 13.195 22.670 13.195 22.670 7.775 22.510 7.775 22.510 13.195 21.110 13.195 21.110 7.775 20.950 7.775 20.950 13.195 19.550 13.195 19.550 7.775 19.390 7.775 19.390 13.195 17.990 13.195 17.990 7.775 17.830 7.775 17.830 13.195 16.180 13.195 16.180 9.135 16.020 9.135 16.020 13.195 14.620 13.195 14.620 9.135 14.460 9.135 14.460 13.195 12.760 13.195 12.760 10.115 12.600 10.115 12.600 13.195 11.680 13.195 11.680 10.115 11.520 10.115 11.520 13.195 10.900 13.195 10.900 10.115 10.740 10.115 10.740 13.195 10.010 13.195 10.010 8.825 8.370 8.825 8.370 7.775 8.210 7.775 8.210 8.825 6.160 8.825 6.160 7.775 ;
    LAYER Metal2 ;
      RECT 0.635 5.910 4.695 6.150 ;
      RECT 6.365 5.910 10.535 6.150 ;
      RECT 12.545 5.910 14.255 6.150 ;
      RECT 17.570 5.910 18.270 6.150 ;
      RECT 1.075 6.370 7.385 6.610 ;
      RECT 14.405 6.370 17.625 6.610 ;
      RECT 4.845 6.830 12.395 7.070 ;
  END
END cross_coupled

END LIBRARY
