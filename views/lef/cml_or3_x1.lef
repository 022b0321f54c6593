# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_or3_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_or3_x1 0 0 ;
  SIZE 136.800 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 48.335 0.300 48.625 1.855 ;
    END
  END A_P
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 42.575 0.300 42.865 1.855 ;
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
        RECT 22.415 0.300 22.705 1.855 ;
    END
  END B_N
  PIN C_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 98.735 0.300 99.025 1.855 ;
    END
  END C_P
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 118.895 0.300 119.185 1.855 ;
    END
  END C_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 45.455 3.895 45.745 6.500 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 51.215 3.895 51.505 6.500 ;
    END
  END Z_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 136.800 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 136.800 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 136.800 0.420 ;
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
      RECT 23.075 3.890 24.925 12.180 ;
      RECT 23.650 2.095 24.350 3.650 ;
      RECT 28.120 1.620 30.735 1.860 ;
      RECT 28.120 1.860 28.520 3.890 ;
      RECT 28.120 3.890 30.685 4.130 ;
      RECT 29.410 2.095 30.110 3.650 ;
      RECT 33.880 2.675 34.280 3.890 ;
      RECT 33.880 3.890 36.445 4.130 ;
      RECT 33.935 2.530 34.225 2.675 ;
      RECT 34.545 1.620 37.310 1.860 ;
      RECT 35.170 2.095 35.870 3.650 ;
      RECT 39.400 0.420 39.860 0.865 ;
      RECT 39.400 3.000 39.860 3.300 ;
      RECT 42.575 1.605 45.135 1.860 ;
      RECT 43.180 9.660 45.140 9.960 ;
      RECT 43.180 11.880 45.140 12.180 ;
      RECT 43.235 3.890 45.745 4.145 ;
      RECT 43.235 4.145 45.085 9.660 ;
      RECT 43.810 2.095 44.510 3.650 ;
      RECT 48.335 1.605 50.895 1.860 ;
      RECT 48.940 9.660 50.900 9.960 ;
      RECT 48.940 11.880 50.900 12.180 ;
      RECT 48.995 3.890 51.505 4.145 ;
      RECT 48.995 4.145 50.845 9.660 ;
      RECT 49.570 2.095 50.270 3.650 ;
      RECT 54.040 2.675 54.440 3.890 ;
      RECT 54.040 3.890 56.605 4.130 ;
      RECT 54.095 2.530 54.385 2.675 ;
      RECT 54.705 1.620 57.265 1.860 ;
      RECT 55.330 2.095 56.030 3.650 ;
      RECT 56.975 1.860 57.265 6.020 ;
      RECT 59.855 1.620 62.415 1.860 ;
      RECT 59.855 1.860 60.145 5.180 ;
      RECT 60.515 3.890 62.365 4.130 ;
      RECT 61.090 2.095 61.790 3.650 ;
      RECT 65.560 2.675 65.960 3.890 ;
      RECT 65.560 3.890 68.125 4.130 ;
      RECT 65.615 2.530 65.905 2.675 ;
      RECT 66.225 1.620 68.785 1.860 ;
      RECT 66.850 2.095 67.550 3.650 ;
      RECT 68.495 1.860 68.785 6.020 ;
      RECT 71.375 1.620 73.935 1.860 ;
      RECT 71.375 1.860 71.665 7.700 ;
      RECT 72.035 3.890 73.885 4.130 ;
      RECT 72.610 2.095 73.310 3.650 ;
      RECT 77.080 2.675 77.480 3.890 ;
      RECT 77.080 3.890 79.645 4.130 ;
      RECT 77.135 2.530 77.425 2.675 ;
      RECT 77.745 1.620 80.510 1.860 ;
      RECT 78.370 2.095 79.070 3.650 ;
      RECT 82.600 0.420 84.560 0.865 ;
      RECT 82.600 3.170 84.560 3.470 ;
      RECT 87.215 1.620 89.775 1.860 ;
      RECT 87.215 1.860 87.505 6.860 ;
      RECT 87.875 3.890 89.725 4.130 ;
      RECT 88.450 2.095 89.150 3.650 ;
      RECT 92.920 1.620 95.535 1.860 ;
      RECT 92.920 1.860 93.320 3.890 ;
      RECT 92.920 3.890 95.485 4.130 ;
      RECT 94.210 2.095 94.910 3.650 ;
      RECT 98.735 1.605 101.295 1.860 ;
      RECT 99.395 3.890 101.245 12.180 ;
      RECT 99.970 2.095 100.670 3.650 ;
      RECT 104.440 1.620 107.055 1.860 ;
      RECT 104.440 1.860 104.840 3.890 ;
      RECT 104.440 3.890 107.005 4.130 ;
      RECT 105.730 2.095 106.430 3.650 ;
      RECT 110.200 2.675 110.600 3.890 ;
      RECT 110.200 3.890 112.765 4.130 ;
      RECT 110.255 2.530 110.545 2.675 ;
      RECT 110.865 1.620 113.630 1.860 ;
      RECT 111.490 2.095 112.190 3.650 ;
      RECT 115.720 0.420 116.180 0.865 ;
      RECT 115.720 3.000 116.180 3.300 ;
      RECT 118.895 1.605 121.455 1.860 ;
      RECT 119.555 3.890 121.405 12.180 ;
      RECT 120.130 2.095 120.830 3.650 ;
      RECT 124.600 1.620 127.215 1.860 ;
      RECT 124.600 1.860 125.000 3.890 ;
      RECT 124.600 3.890 127.165 4.130 ;
      RECT 125.890 2.095 126.590 3.650 ;
      RECT 130.360 2.675 130.760 3.890 ;
      RECT 130.360 3.890 132.925 4.130 ;
      RECT 130.415 2.530 130.705 2.675 ;
      RECT 131.025 1.620 133.790 1.860 ;
      RECT 131.650 2.095 132.350 3.650 ;
      RECT 135.880 0.420 136.340 0.865 ;
      RECT 135.880 3.000 136.340 3.300 ;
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
      RECT 23.075 2.095 28.465 3.650 ;
      RECT 28.835 2.095 34.225 3.650 ;
      RECT 28.930 3.865 29.630 4.155 ;
      RECT 28.930 5.525 29.630 5.815 ;
      RECT 29.135 4.155 29.425 5.525 ;
      RECT 34.595 2.095 39.860 3.650 ;
      RECT 36.610 1.595 37.310 1.885 ;
      RECT 36.815 1.115 37.105 1.595 ;
      RECT 42.865 1.565 43.685 1.855 ;
      RECT 43.235 2.095 54.385 3.650 ;
      RECT 44.635 3.895 45.455 4.185 ;
      RECT 48.625 1.565 49.445 1.855 ;
      RECT 49.090 3.865 49.790 4.155 ;
      RECT 49.090 6.365 49.790 6.655 ;
      RECT 49.295 4.155 49.585 6.365 ;
      RECT 50.395 3.895 51.215 4.185 ;
      RECT 54.755 2.095 65.905 3.650 ;
      RECT 56.770 5.525 57.470 5.815 ;
      RECT 56.975 5.320 57.265 5.525 ;
      RECT 56.975 5.815 57.265 6.020 ;
      RECT 59.650 4.685 60.350 4.975 ;
      RECT 59.855 4.480 60.145 4.685 ;
      RECT 59.855 4.975 60.145 5.180 ;
      RECT 60.610 3.865 61.310 4.155 ;
      RECT 60.610 4.685 61.310 4.975 ;
      RECT 60.815 4.155 61.105 4.685 ;
      RECT 66.275 2.095 77.425 3.650 ;
      RECT 68.290 5.525 68.990 5.815 ;
      RECT 68.495 5.320 68.785 5.525 ;
      RECT 68.495 5.815 68.785 6.020 ;
      RECT 71.170 7.205 71.870 7.495 ;
      RECT 71.375 7.000 71.665 7.205 ;
      RECT 71.375 7.495 71.665 7.700 ;
      RECT 72.130 3.865 72.830 4.155 ;
      RECT 72.130 8.045 72.830 8.335 ;
      RECT 72.335 4.155 72.625 8.045 ;
      RECT 77.795 2.095 84.560 3.650 ;
      RECT 79.810 1.595 80.510 1.885 ;
      RECT 80.015 1.115 80.305 1.595 ;
      RECT 87.010 6.365 87.710 6.655 ;
      RECT 87.215 6.160 87.505 6.365 ;
      RECT 87.215 6.655 87.505 6.860 ;
      RECT 87.875 2.095 93.265 3.650 ;
      RECT 87.970 3.865 88.670 4.155 ;
      RECT 87.970 6.365 88.670 6.655 ;
      RECT 88.175 4.155 88.465 6.365 ;
      RECT 93.635 2.095 95.485 3.650 ;
      RECT 93.730 3.865 94.430 4.155 ;
      RECT 93.730 4.685 94.430 4.975 ;
      RECT 93.935 4.155 94.225 4.685 ;
      RECT 94.690 8.045 95.390 8.335 ;
      RECT 94.895 3.650 95.185 8.045 ;
      RECT 99.025 1.565 99.845 1.855 ;
      RECT 99.395 2.095 104.785 3.650 ;
      RECT 105.155 2.095 110.545 3.650 ;
      RECT 110.915 2.095 116.180 3.650 ;
      RECT 111.010 3.865 111.710 4.155 ;
      RECT 111.010 7.205 111.710 7.495 ;
      RECT 111.215 4.155 111.505 7.205 ;
      RECT 112.930 1.595 113.630 1.885 ;
      RECT 113.135 1.115 113.425 1.595 ;
      RECT 119.185 1.565 120.005 1.855 ;
      RECT 119.555 2.095 124.945 3.650 ;
      RECT 125.315 2.095 130.705 3.650 ;
      RECT 131.075 2.095 136.340 3.650 ;
      RECT 131.170 3.865 131.870 4.155 ;
      RECT 131.170 5.525 131.870 5.815 ;
      RECT 131.375 4.155 131.665 5.525 ;
      RECT 133.090 1.595 133.790 1.885 ;
      RECT 133.295 1.115 133.585 1.595 ;
    LAYER Metal3 ;
      RECT 8.770 4.640 60.350 5.020 ;
      RECT 28.930 5.480 57.470 5.860 ;
      RECT 49.090 6.320 88.670 6.700 ;
      RECT 60.610 4.640 94.430 5.020 ;
      RECT 68.290 5.480 131.870 5.860 ;
      RECT 71.170 7.160 111.710 7.540 ;
      RECT 72.130 8.000 95.390 8.380 ;
  END
END cml_or3_x1

END LIBRARY
