# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_and2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_and2_x1 0 0 ;
  SIZE 79.200 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.415 0.300 22.705 1.855 ;
    END
  END A_P
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.175 0.300 28.465 1.855 ;
    END
  END A_N
  PIN B_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.255 0.300 2.545 1.855 ;
    END
  END B_P
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 61.295 0.300 61.585 1.855 ;
    END
  END B_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 31.055 3.895 31.345 6.500 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.295 3.895 25.585 6.500 ;
    END
  END Z_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 79.200 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 79.200 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 79.200 0.420 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 2.255 1.605 4.815 1.860 ;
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
      RECT 22.415 1.605 24.975 1.860 ;
      RECT 23.020 9.660 24.980 9.960 ;
      RECT 23.020 11.880 24.980 12.180 ;
      RECT 23.075 3.890 25.585 4.145 ;
      RECT 23.075 4.145 24.925 9.660 ;
      RECT 23.650 2.095 24.350 3.650 ;
      RECT 28.175 1.605 30.735 1.860 ;
      RECT 28.780 9.660 30.740 9.960 ;
      RECT 28.780 11.880 30.740 12.180 ;
      RECT 28.835 3.890 31.345 4.145 ;
      RECT 28.835 4.145 30.685 9.660 ;
      RECT 29.410 2.095 30.110 3.650 ;
      RECT 33.880 2.675 34.280 3.890 ;
      RECT 33.880 3.890 36.445 4.130 ;
      RECT 33.935 2.530 34.225 2.675 ;
      RECT 34.545 1.620 37.105 1.860 ;
      RECT 35.170 2.095 35.870 3.650 ;
      RECT 36.815 1.860 37.105 5.180 ;
      RECT 39.695 1.620 42.255 1.860 ;
      RECT 39.695 1.860 39.985 5.180 ;
      RECT 40.355 3.890 42.205 4.130 ;
      RECT 40.930 2.095 41.630 3.650 ;
      RECT 45.400 2.675 45.800 3.890 ;
      RECT 45.400 3.890 47.965 4.130 ;
      RECT 45.455 2.530 45.745 2.675 ;
      RECT 46.065 1.620 48.830 1.860 ;
      RECT 46.690 2.095 47.390 3.650 ;
      RECT 50.920 0.420 52.880 0.865 ;
      RECT 50.920 3.170 52.880 3.470 ;
      RECT 55.535 1.620 58.095 1.860 ;
      RECT 55.535 1.860 55.825 6.020 ;
      RECT 56.195 3.890 58.045 4.130 ;
      RECT 56.770 2.095 57.470 3.650 ;
      RECT 61.295 1.605 63.855 1.860 ;
      RECT 61.955 3.890 63.805 12.180 ;
      RECT 62.530 2.095 63.230 3.650 ;
      RECT 67.000 1.620 69.615 1.860 ;
      RECT 67.000 1.860 67.400 3.890 ;
      RECT 67.000 3.890 69.565 4.130 ;
      RECT 68.290 2.095 68.990 3.650 ;
      RECT 72.760 2.675 73.160 3.890 ;
      RECT 72.760 3.890 75.325 4.130 ;
      RECT 72.815 2.530 73.105 2.675 ;
      RECT 73.425 1.620 76.190 1.860 ;
      RECT 74.050 2.095 74.750 3.650 ;
      RECT 78.280 0.420 78.740 0.865 ;
      RECT 78.280 3.000 78.740 3.300 ;
    LAYER Metal2 ;
      RECT 2.545 1.565 3.365 1.855 ;
      RECT 2.915 2.095 8.305 3.650 ;
      RECT 8.675 2.095 14.065 3.650 ;
      RECT 8.770 3.865 9.470 4.155 ;
      RECT 8.770 4.685 9.470 4.975 ;
      RECT 8.975 4.155 9.265 4.685 ;
      RECT 14.435 2.095 19.700 3.650 ;
      RECT 16.450 1.595 17.150 1.885 ;
      RECT 16.655 1.115 16.945 1.595 ;
      RECT 22.705 1.565 23.525 1.855 ;
      RECT 23.075 2.095 34.225 3.650 ;
      RECT 24.475 3.895 25.295 4.185 ;
      RECT 28.465 1.565 29.285 1.855 ;
      RECT 28.930 3.865 29.630 4.155 ;
      RECT 28.930 5.525 29.630 5.815 ;
      RECT 29.135 4.155 29.425 5.525 ;
      RECT 30.235 3.895 31.055 4.185 ;
      RECT 34.595 2.095 45.745 3.650 ;
      RECT 36.610 4.685 37.310 4.975 ;
      RECT 36.815 4.480 37.105 4.685 ;
      RECT 36.815 4.975 37.105 5.180 ;
      RECT 39.490 4.685 40.190 4.975 ;
      RECT 39.695 4.480 39.985 4.685 ;
      RECT 39.695 4.975 39.985 5.180 ;
      RECT 40.450 3.865 41.150 4.155 ;
      RECT 40.450 6.365 41.150 6.655 ;
      RECT 40.655 4.155 40.945 6.365 ;
      RECT 46.115 2.095 52.880 3.650 ;
      RECT 48.130 1.595 48.830 1.885 ;
      RECT 48.335 1.115 48.625 1.595 ;
      RECT 55.330 5.525 56.030 5.815 ;
      RECT 55.535 5.320 55.825 5.525 ;
      RECT 55.535 5.815 55.825 6.020 ;
      RECT 56.195 2.095 58.045 3.650 ;
      RECT 56.290 3.865 56.990 4.155 ;
      RECT 56.290 5.525 56.990 5.815 ;
      RECT 56.495 4.155 56.785 5.525 ;
      RECT 57.250 6.365 57.950 6.655 ;
      RECT 57.455 3.650 57.745 6.365 ;
      RECT 61.585 1.565 62.405 1.855 ;
      RECT 61.955 2.095 67.345 3.650 ;
      RECT 67.715 2.095 73.105 3.650 ;
      RECT 67.810 3.865 68.510 4.155 ;
      RECT 67.810 4.685 68.510 4.975 ;
      RECT 68.015 4.155 68.305 4.685 ;
      RECT 73.475 2.095 78.740 3.650 ;
      RECT 75.490 1.595 76.190 1.885 ;
      RECT 75.695 1.115 75.985 1.595 ;
    LAYER Metal3 ;
      RECT 8.770 4.640 37.310 5.020 ;
      RECT 28.930 5.480 56.990 5.860 ;
      RECT 39.490 4.640 68.510 5.020 ;
      RECT 40.450 6.320 57.950 6.700 ;
  END
END cml_and2_x1

END LIBRARY
