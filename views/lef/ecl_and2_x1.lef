# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ecl_and2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ecl_and2_x1 0 0 ;
  SIZE 125.280 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 42.575 0.300 42.865 1.885 ;
    END
  END A_P
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 48.335 0.300 48.625 1.885 ;
    END
  END A_N
  PIN B_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.015 0.300 8.305 1.885 ;
    END
  END B_P
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.415 0.300 22.705 1.885 ;
    END
  END B_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 95.855 3.865 96.145 6.500 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 116.015 3.865 116.305 6.500 ;
    END
  END Z_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 125.280 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 125.280 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 125.280 0.420 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 2.255 1.620 4.815 1.860 ;
      RECT 2.255 1.860 2.545 12.180 ;
      RECT 2.915 3.890 4.765 12.180 ;
      RECT 3.490 2.095 4.190 3.650 ;
      RECT 7.960 2.880 8.360 3.890 ;
      RECT 7.960 3.890 8.975 4.130 ;
      RECT 8.015 1.595 8.305 1.885 ;
      RECT 8.015 2.735 8.305 2.880 ;
      RECT 8.305 1.620 10.575 1.860 ;
      RECT 8.975 3.865 9.265 4.155 ;
      RECT 9.250 2.095 9.950 3.650 ;
      RECT 9.265 3.890 10.525 4.130 ;
      RECT 13.720 2.880 14.120 3.890 ;
      RECT 13.720 3.890 14.735 4.130 ;
      RECT 13.775 2.735 14.065 2.880 ;
      RECT 14.385 1.620 16.655 1.860 ;
      RECT 14.735 3.865 15.025 4.155 ;
      RECT 15.010 2.095 15.710 3.650 ;
      RECT 15.025 3.890 16.285 4.130 ;
      RECT 16.655 1.595 16.945 1.885 ;
      RECT 19.240 0.420 19.700 0.865 ;
      RECT 19.240 3.000 19.700 3.300 ;
      RECT 22.415 1.595 22.705 1.885 ;
      RECT 22.705 1.620 24.975 1.860 ;
      RECT 23.075 3.890 23.375 4.130 ;
      RECT 23.375 3.865 23.665 4.155 ;
      RECT 23.650 2.095 24.350 3.650 ;
      RECT 23.665 3.890 24.925 4.130 ;
      RECT 28.120 2.880 28.520 3.890 ;
      RECT 28.120 3.890 29.135 4.130 ;
      RECT 28.175 2.735 28.465 2.880 ;
      RECT 28.785 1.620 31.055 1.860 ;
      RECT 29.135 3.865 29.425 4.155 ;
      RECT 29.410 2.095 30.110 3.650 ;
      RECT 29.425 3.890 30.685 4.130 ;
      RECT 31.055 1.595 31.345 1.885 ;
      RECT 33.640 0.420 34.100 0.865 ;
      RECT 33.640 3.000 34.100 3.300 ;
      RECT 36.815 1.620 39.375 1.860 ;
      RECT 36.815 1.860 37.105 12.180 ;
      RECT 37.420 9.660 39.380 9.960 ;
      RECT 37.420 11.880 39.380 12.180 ;
      RECT 37.475 3.890 39.325 9.660 ;
      RECT 37.775 3.865 38.065 3.890 ;
      RECT 38.050 2.095 38.750 3.650 ;
      RECT 42.520 2.880 42.920 4.130 ;
      RECT 42.575 1.595 42.865 1.885 ;
      RECT 42.575 2.735 42.865 2.880 ;
      RECT 42.865 1.620 45.135 1.860 ;
      RECT 42.920 3.890 45.085 4.130 ;
      RECT 43.810 2.095 44.510 3.650 ;
      RECT 48.335 1.595 48.625 1.885 ;
      RECT 48.625 1.620 50.895 1.860 ;
      RECT 48.995 3.890 49.295 4.130 ;
      RECT 49.295 3.865 49.585 4.155 ;
      RECT 49.570 2.095 50.270 3.650 ;
      RECT 49.585 3.890 50.845 4.130 ;
      RECT 54.095 1.620 56.655 1.860 ;
      RECT 54.095 1.860 54.385 12.180 ;
      RECT 54.700 9.660 56.660 9.960 ;
      RECT 54.700 11.880 56.660 12.180 ;
      RECT 54.755 3.890 56.605 9.660 ;
      RECT 55.055 3.865 55.345 3.890 ;
      RECT 55.330 2.095 56.030 3.650 ;
      RECT 59.855 1.620 62.415 1.860 ;
      RECT 59.855 1.860 60.145 5.185 ;
      RECT 60.515 3.890 60.815 4.130 ;
      RECT 60.815 3.865 61.105 4.155 ;
      RECT 61.090 2.095 61.790 3.650 ;
      RECT 61.105 3.890 62.365 4.130 ;
      RECT 65.615 1.620 68.175 1.860 ;
      RECT 65.615 1.860 65.905 4.765 ;
      RECT 66.275 3.890 66.575 4.130 ;
      RECT 66.575 3.865 66.865 4.155 ;
      RECT 66.850 2.095 67.550 3.650 ;
      RECT 66.865 3.890 68.125 4.130 ;
      RECT 71.320 2.880 71.720 4.130 ;
      RECT 71.375 2.735 71.665 2.880 ;
      RECT 71.720 3.890 73.885 4.130 ;
      RECT 71.985 1.620 74.255 1.860 ;
      RECT 72.610 2.095 73.310 3.650 ;
      RECT 74.255 1.595 74.545 1.885 ;
      RECT 76.840 0.420 78.800 0.865 ;
      RECT 76.840 3.170 78.800 3.470 ;
      RECT 81.455 1.620 84.015 1.860 ;
      RECT 81.455 1.860 81.745 6.445 ;
      RECT 82.115 3.890 82.415 4.130 ;
      RECT 82.415 3.865 82.705 4.155 ;
      RECT 82.690 2.095 83.390 3.650 ;
      RECT 82.705 3.890 83.965 4.130 ;
      RECT 87.215 1.620 89.775 1.860 ;
      RECT 87.215 1.860 87.505 6.865 ;
      RECT 87.875 3.890 89.725 12.180 ;
      RECT 88.450 2.095 89.150 3.650 ;
      RECT 92.920 1.620 95.535 1.860 ;
      RECT 92.920 1.860 93.320 3.890 ;
      RECT 92.920 3.890 95.855 4.130 ;
      RECT 94.210 2.095 94.910 3.650 ;
      RECT 95.855 3.865 96.145 4.155 ;
      RECT 98.680 2.880 99.080 4.130 ;
      RECT 98.735 2.735 99.025 2.880 ;
      RECT 99.080 3.890 101.245 4.130 ;
      RECT 99.345 1.620 101.615 1.860 ;
      RECT 99.970 2.095 100.670 3.650 ;
      RECT 101.615 1.595 101.905 1.885 ;
      RECT 104.200 0.420 104.660 0.865 ;
      RECT 104.200 3.000 104.660 3.300 ;
      RECT 107.375 1.620 109.935 1.860 ;
      RECT 107.375 1.860 107.665 5.605 ;
      RECT 108.035 3.890 109.885 12.180 ;
      RECT 108.610 2.095 109.310 3.650 ;
      RECT 113.080 1.620 115.695 1.860 ;
      RECT 113.080 1.860 113.480 3.890 ;
      RECT 113.080 3.890 116.015 4.130 ;
      RECT 114.370 2.095 115.070 3.650 ;
      RECT 116.015 3.865 116.305 4.155 ;
      RECT 118.840 2.880 119.240 4.130 ;
      RECT 118.895 2.735 119.185 2.880 ;
      RECT 119.240 3.890 121.405 4.130 ;
      RECT 119.505 1.620 121.775 1.860 ;
      RECT 120.130 2.095 120.830 3.650 ;
      RECT 121.775 1.595 122.065 1.885 ;
      RECT 124.360 0.420 124.820 0.865 ;
      RECT 124.360 3.000 124.820 3.300 ;
    LAYER Metal2 ;
      RECT 2.915 2.095 8.305 3.650 ;
      RECT 8.675 2.095 14.065 3.650 ;
      RECT 8.975 3.865 9.265 4.765 ;
      RECT 14.435 2.095 19.700 3.650 ;
      RECT 14.735 3.865 15.025 5.185 ;
      RECT 16.655 1.115 16.945 1.885 ;
      RECT 23.075 2.095 28.465 3.650 ;
      RECT 23.375 3.865 23.665 4.765 ;
      RECT 28.835 2.095 34.100 3.650 ;
      RECT 29.135 3.865 29.425 4.765 ;
      RECT 31.055 1.115 31.345 1.885 ;
      RECT 37.475 2.095 42.865 3.650 ;
      RECT 37.775 3.865 38.065 5.605 ;
      RECT 43.235 2.095 50.845 3.650 ;
      RECT 44.495 3.650 44.785 6.025 ;
      RECT 49.295 3.865 49.585 6.445 ;
      RECT 54.755 2.095 56.605 3.650 ;
      RECT 55.055 3.865 55.345 6.865 ;
      RECT 56.015 3.650 56.305 6.445 ;
      RECT 59.855 4.790 60.145 5.290 ;
      RECT 60.515 2.095 71.665 3.650 ;
      RECT 60.815 3.865 61.105 6.025 ;
      RECT 65.615 4.370 65.905 4.870 ;
      RECT 66.575 3.865 66.865 4.765 ;
      RECT 72.035 2.095 78.800 3.650 ;
      RECT 74.255 1.115 74.545 1.885 ;
      RECT 81.455 6.050 81.745 6.550 ;
      RECT 82.115 2.095 83.965 3.650 ;
      RECT 82.415 3.865 82.705 6.445 ;
      RECT 83.375 3.650 83.665 4.765 ;
      RECT 87.215 6.470 87.505 6.970 ;
      RECT 87.875 2.095 93.265 3.650 ;
      RECT 93.635 2.095 99.025 3.650 ;
      RECT 99.395 2.095 104.660 3.650 ;
      RECT 101.615 1.115 101.905 1.885 ;
      RECT 107.375 5.210 107.665 5.710 ;
      RECT 108.035 2.095 113.425 3.650 ;
      RECT 113.795 2.095 119.185 3.650 ;
      RECT 119.555 2.095 124.820 3.650 ;
      RECT 121.775 1.115 122.065 1.885 ;
    LAYER Metal3 ;
      RECT 8.975 4.520 23.665 4.720 ;
      RECT 14.735 4.940 60.145 5.140 ;
      RECT 29.135 4.520 65.905 4.720 ;
      RECT 37.775 5.360 107.665 5.560 ;
      RECT 44.495 5.780 61.105 5.980 ;
      RECT 49.295 6.200 82.705 6.400 ;
      RECT 55.055 6.620 87.505 6.820 ;
      RECT 66.575 4.520 83.665 4.720 ;
  END
END ecl_and2_x1

END LIBRARY
