# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ecl_tie_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ecl_tie_x1 0 0 ;
  SIZE 113.760 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 84.335 3.895 84.625 6.500 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 31.055 3.895 31.345 6.500 ;
    END
  END Z_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 113.760 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 113.760 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 113.760 0.420 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 2.255 1.620 4.815 1.860 ;
      RECT 2.255 1.860 2.545 12.180 ;
      RECT 2.915 3.890 4.765 12.180 ;
      RECT 3.490 2.095 4.190 3.650 ;
      RECT 7.960 1.620 10.575 1.860 ;
      RECT 7.960 1.860 8.360 3.890 ;
      RECT 7.960 3.890 10.525 4.130 ;
      RECT 9.250 2.095 9.950 3.650 ;
      RECT 13.720 2.675 14.120 3.890 ;
      RECT 13.720 3.890 16.285 4.130 ;
      RECT 13.775 2.530 14.065 2.675 ;
      RECT 14.385 1.620 17.150 1.860 ;
      RECT 15.010 2.095 15.710 3.650 ;
      RECT 19.240 0.420 19.700 0.865 ;
      RECT 19.240 3.000 19.700 3.300 ;
      RECT 22.415 1.620 24.975 1.860 ;
      RECT 22.415 1.860 22.705 6.020 ;
      RECT 23.075 3.890 24.925 12.180 ;
      RECT 23.650 2.095 24.350 3.650 ;
      RECT 28.120 1.620 30.735 1.860 ;
      RECT 28.120 1.860 28.520 3.890 ;
      RECT 28.120 3.890 28.835 4.130 ;
      RECT 28.835 3.890 31.345 4.145 ;
      RECT 29.410 2.095 30.110 3.650 ;
      RECT 33.880 2.675 34.280 3.890 ;
      RECT 33.880 3.890 36.445 4.130 ;
      RECT 33.935 2.530 34.225 2.675 ;
      RECT 34.545 1.620 37.310 1.860 ;
      RECT 35.170 2.095 35.870 3.650 ;
      RECT 39.400 0.420 39.860 0.865 ;
      RECT 39.400 3.000 39.860 3.300 ;
      RECT 42.575 1.620 45.135 1.860 ;
      RECT 42.575 1.860 42.865 12.180 ;
      RECT 43.180 9.660 45.140 9.960 ;
      RECT 43.180 11.880 45.140 12.180 ;
      RECT 43.235 3.890 45.085 9.660 ;
      RECT 43.810 2.095 44.510 3.650 ;
      RECT 48.280 2.675 48.680 3.890 ;
      RECT 48.280 3.890 50.845 4.130 ;
      RECT 48.335 2.530 48.625 2.675 ;
      RECT 48.945 1.620 51.505 1.860 ;
      RECT 49.570 2.095 50.270 3.650 ;
      RECT 51.215 1.860 51.505 5.180 ;
      RECT 54.095 1.620 56.655 1.860 ;
      RECT 54.095 1.860 54.385 6.860 ;
      RECT 54.755 3.890 56.605 4.130 ;
      RECT 55.330 2.095 56.030 3.650 ;
      RECT 59.855 1.620 62.415 1.860 ;
      RECT 59.855 1.860 60.145 12.180 ;
      RECT 60.460 9.660 62.420 9.960 ;
      RECT 60.460 11.880 62.420 12.180 ;
      RECT 60.515 3.890 62.365 9.660 ;
      RECT 61.090 2.095 61.790 3.650 ;
      RECT 66.225 1.620 68.990 1.860 ;
      RECT 66.275 3.890 68.125 4.130 ;
      RECT 66.850 2.095 67.550 3.650 ;
      RECT 71.080 0.420 73.040 0.865 ;
      RECT 71.080 3.170 73.040 3.470 ;
      RECT 75.695 1.620 78.255 1.860 ;
      RECT 75.695 1.860 75.985 6.860 ;
      RECT 76.355 3.890 78.205 12.180 ;
      RECT 76.930 2.095 77.630 3.650 ;
      RECT 81.400 1.620 84.015 1.860 ;
      RECT 81.400 1.860 81.800 3.890 ;
      RECT 81.400 3.890 82.115 4.130 ;
      RECT 82.115 3.890 84.625 4.145 ;
      RECT 82.690 2.095 83.390 3.650 ;
      RECT 87.160 2.675 87.560 3.890 ;
      RECT 87.160 3.890 89.725 4.130 ;
      RECT 87.215 2.530 87.505 2.675 ;
      RECT 87.825 1.620 90.590 1.860 ;
      RECT 88.450 2.095 89.150 3.650 ;
      RECT 92.680 0.420 93.140 0.865 ;
      RECT 92.680 3.000 93.140 3.300 ;
      RECT 95.855 1.620 98.415 1.860 ;
      RECT 95.855 1.860 96.145 6.860 ;
      RECT 96.515 3.890 98.365 12.180 ;
      RECT 97.090 2.095 97.790 3.650 ;
      RECT 101.560 1.620 104.175 1.860 ;
      RECT 101.560 1.860 101.960 3.890 ;
      RECT 101.560 3.890 104.125 4.130 ;
      RECT 102.850 2.095 103.550 3.650 ;
      RECT 107.320 2.675 107.720 3.890 ;
      RECT 107.320 3.890 109.885 4.130 ;
      RECT 107.375 2.530 107.665 2.675 ;
      RECT 107.985 1.620 110.750 1.860 ;
      RECT 108.610 2.095 109.310 3.650 ;
      RECT 112.840 0.420 113.300 0.865 ;
      RECT 112.840 3.000 113.300 3.300 ;
    LAYER Metal2 ;
      RECT 2.915 2.095 8.305 3.650 ;
      RECT 8.675 2.095 14.065 3.650 ;
      RECT 8.770 3.865 9.470 4.155 ;
      RECT 8.770 4.685 9.470 4.975 ;
      RECT 8.975 4.155 9.265 4.685 ;
      RECT 14.435 2.095 19.700 3.650 ;
      RECT 16.450 1.595 17.150 1.885 ;
      RECT 16.655 1.115 16.945 1.595 ;
      RECT 22.210 5.525 22.910 5.815 ;
      RECT 22.415 5.320 22.705 5.525 ;
      RECT 22.415 5.815 22.705 6.020 ;
      RECT 23.075 2.095 28.465 3.650 ;
      RECT 28.835 2.095 34.225 3.650 ;
      RECT 28.930 3.865 29.630 4.155 ;
      RECT 28.930 6.365 29.630 6.655 ;
      RECT 29.135 4.155 29.425 6.365 ;
      RECT 30.235 3.895 31.055 4.185 ;
      RECT 34.595 2.095 39.860 3.650 ;
      RECT 36.610 1.595 37.310 1.885 ;
      RECT 36.815 1.115 37.105 1.595 ;
      RECT 43.235 2.095 48.625 3.650 ;
      RECT 43.330 3.865 44.030 4.155 ;
      RECT 43.330 5.525 44.030 5.815 ;
      RECT 43.535 4.155 43.825 5.525 ;
      RECT 48.995 2.095 56.605 3.650 ;
      RECT 50.050 5.525 50.750 5.815 ;
      RECT 50.255 3.650 50.545 5.525 ;
      RECT 51.010 4.685 51.710 4.975 ;
      RECT 51.215 4.480 51.505 4.685 ;
      RECT 51.215 4.975 51.505 5.180 ;
      RECT 53.890 6.365 54.590 6.655 ;
      RECT 54.095 6.160 54.385 6.365 ;
      RECT 54.095 6.655 54.385 6.860 ;
      RECT 54.850 3.865 55.550 4.155 ;
      RECT 54.850 4.685 55.550 4.975 ;
      RECT 55.055 4.155 55.345 4.685 ;
      RECT 60.515 2.095 62.365 3.650 ;
      RECT 60.610 3.865 61.310 4.155 ;
      RECT 60.610 6.365 61.310 6.655 ;
      RECT 60.815 4.155 61.105 6.365 ;
      RECT 61.570 4.685 62.270 4.975 ;
      RECT 61.775 3.650 62.065 4.685 ;
      RECT 66.275 2.095 73.040 3.650 ;
      RECT 66.370 3.865 67.070 4.155 ;
      RECT 66.370 5.525 67.070 5.815 ;
      RECT 66.575 4.155 66.865 5.525 ;
      RECT 68.290 1.595 68.990 1.885 ;
      RECT 68.495 1.115 68.785 1.595 ;
      RECT 75.490 6.365 76.190 6.655 ;
      RECT 75.695 6.160 75.985 6.365 ;
      RECT 75.695 6.655 75.985 6.860 ;
      RECT 76.355 2.095 81.745 3.650 ;
      RECT 82.115 2.095 87.505 3.650 ;
      RECT 82.210 3.865 82.910 4.155 ;
      RECT 82.210 4.685 82.910 4.975 ;
      RECT 82.415 4.155 82.705 4.685 ;
      RECT 83.515 3.895 84.335 4.185 ;
      RECT 87.875 2.095 93.140 3.650 ;
      RECT 89.890 1.595 90.590 1.885 ;
      RECT 90.095 1.115 90.385 1.595 ;
      RECT 95.650 6.365 96.350 6.655 ;
      RECT 95.855 6.160 96.145 6.365 ;
      RECT 95.855 6.655 96.145 6.860 ;
      RECT 96.515 2.095 101.905 3.650 ;
      RECT 102.275 2.095 107.665 3.650 ;
      RECT 102.370 3.865 103.070 4.155 ;
      RECT 102.370 4.685 103.070 4.975 ;
      RECT 102.575 4.155 102.865 4.685 ;
      RECT 108.035 2.095 113.300 3.650 ;
      RECT 110.050 1.595 110.750 1.885 ;
      RECT 110.255 1.115 110.545 1.595 ;
    LAYER Metal3 ;
      RECT 8.770 4.640 51.710 5.020 ;
      RECT 22.210 5.480 44.030 5.860 ;
      RECT 28.930 6.320 54.590 6.700 ;
      RECT 50.050 5.480 67.070 5.860 ;
      RECT 54.850 4.640 62.270 5.020 ;
      RECT 60.610 6.320 96.350 6.700 ;
      RECT 82.210 4.640 103.070 5.020 ;
  END
END ecl_tie_x1

END LIBRARY
