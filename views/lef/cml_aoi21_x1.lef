# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_aoi21_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_aoi21_x1 0 0 ;
  SIZE 142.560 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN A1_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.255 0.300 2.545 1.855 ;
    END
  END A1_P
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.415 0.300 22.705 1.855 ;
    END
  END A1_N
  PIN A2_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 42.575 0.300 42.865 1.855 ;
    END
  END A2_P
  PIN A2_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 48.335 0.300 48.625 1.855 ;
    END
  END A2_N
  PIN B1_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 104.495 0.300 104.785 1.855 ;
    END
  END B1_P
  PIN B1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 124.655 0.300 124.945 1.855 ;
    END
  END B1_N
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
        RECT 0.000 1.110 142.560 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 142.560 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 142.560 0.420 ;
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
      RECT 56.975 1.860 57.265 5.180 ;
      RECT 59.855 1.620 62.415 1.860 ;
      RECT 59.855 1.860 60.145 6.020 ;
      RECT 60.515 3.890 62.365 4.130 ;
      RECT 61.090 2.095 61.790 3.650 ;
      RECT 65.560 2.675 65.960 3.890 ;
      RECT 65.560 3.890 68.125 4.130 ;
      RECT 65.615 2.530 65.905 2.675 ;
      RECT 66.225 1.620 68.785 1.860 ;
      RECT 66.850 2.095 67.550 3.650 ;
      RECT 68.495 1.860 68.785 5.600 ;
      RECT 71.375 1.620 73.935 1.860 ;
      RECT 71.375 1.860 71.665 8.540 ;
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
      RECT 87.215 1.860 87.505 7.700 ;
      RECT 87.875 3.890 89.725 4.130 ;
      RECT 88.450 2.095 89.150 3.650 ;
      RECT 92.975 1.620 95.535 1.860 ;
      RECT 92.975 1.860 93.265 6.860 ;
      RECT 93.635 3.890 95.485 4.130 ;
      RECT 94.210 2.095 94.910 3.650 ;
      RECT 98.680 1.620 101.295 1.860 ;
      RECT 98.680 1.860 99.080 3.890 ;
      RECT 98.680 3.890 101.245 4.130 ;
      RECT 99.970 2.095 100.670 3.650 ;
      RECT 104.495 1.605 107.055 1.860 ;
      RECT 105.155 3.890 107.005 12.180 ;
      RECT 105.730 2.095 106.430 3.650 ;
      RECT 110.200 1.620 112.815 1.860 ;
      RECT 110.200 1.860 110.600 3.890 ;
      RECT 110.200 3.890 112.765 4.130 ;
      RECT 111.490 2.095 112.190 3.650 ;
      RECT 115.960 2.675 116.360 3.890 ;
      RECT 115.960 3.890 118.525 4.130 ;
      RECT 116.015 2.530 116.305 2.675 ;
      RECT 116.625 1.620 119.390 1.860 ;
      RECT 117.250 2.095 117.950 3.650 ;
      RECT 121.480 0.420 121.940 0.865 ;
      RECT 121.480 3.000 121.940 3.300 ;
      RECT 124.655 1.605 127.215 1.860 ;
      RECT 125.315 3.890 127.165 12.180 ;
      RECT 125.890 2.095 126.590 3.650 ;
      RECT 130.360 1.620 132.975 1.860 ;
      RECT 130.360 1.860 130.760 3.890 ;
      RECT 130.360 3.890 132.925 4.130 ;
      RECT 131.650 2.095 132.350 3.650 ;
      RECT 136.120 2.675 136.520 3.890 ;
      RECT 136.120 3.890 138.685 4.130 ;
      RECT 136.175 2.530 136.465 2.675 ;
      RECT 136.785 1.620 139.550 1.860 ;
      RECT 137.410 2.095 138.110 3.650 ;
      RECT 141.640 0.420 142.100 0.865 ;
      RECT 141.640 3.000 142.100 3.300 ;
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
      RECT 43.330 3.865 44.030 4.155 ;
      RECT 43.330 6.365 44.030 6.655 ;
      RECT 43.535 4.155 43.825 6.365 ;
      RECT 44.635 3.895 45.455 4.185 ;
      RECT 48.625 1.565 49.445 1.855 ;
      RECT 49.090 3.865 49.790 4.155 ;
      RECT 49.090 7.205 49.790 7.495 ;
      RECT 49.295 4.155 49.585 7.205 ;
      RECT 50.395 3.895 51.215 4.185 ;
      RECT 54.755 2.095 65.905 3.650 ;
      RECT 56.770 4.685 57.470 4.975 ;
      RECT 56.975 4.480 57.265 4.685 ;
      RECT 56.975 4.975 57.265 5.180 ;
      RECT 59.650 5.525 60.350 5.815 ;
      RECT 59.855 5.320 60.145 5.525 ;
      RECT 59.855 5.815 60.145 6.020 ;
      RECT 60.610 3.865 61.310 4.155 ;
      RECT 60.815 4.155 61.105 4.765 ;
      RECT 66.275 2.095 77.425 3.650 ;
      RECT 68.290 5.105 68.990 5.395 ;
      RECT 68.495 4.900 68.785 5.105 ;
      RECT 68.495 5.395 68.785 5.600 ;
      RECT 71.170 8.045 71.870 8.335 ;
      RECT 71.375 7.840 71.665 8.045 ;
      RECT 71.375 8.335 71.665 8.540 ;
      RECT 72.130 3.865 72.830 4.155 ;
      RECT 72.335 4.155 72.625 6.025 ;
      RECT 77.795 2.095 84.560 3.650 ;
      RECT 79.810 1.595 80.510 1.885 ;
      RECT 80.015 1.115 80.305 1.595 ;
      RECT 87.010 7.205 87.710 7.495 ;
      RECT 87.215 7.000 87.505 7.205 ;
      RECT 87.215 7.495 87.505 7.700 ;
      RECT 87.875 2.095 89.725 3.650 ;
      RECT 87.970 3.865 88.670 4.155 ;
      RECT 87.970 7.205 88.670 7.495 ;
      RECT 88.175 4.155 88.465 7.205 ;
      RECT 89.135 3.650 89.425 4.765 ;
      RECT 92.770 6.365 93.470 6.655 ;
      RECT 92.975 6.160 93.265 6.365 ;
      RECT 92.975 6.655 93.265 6.860 ;
      RECT 93.635 2.095 99.025 3.650 ;
      RECT 93.730 3.865 94.430 4.155 ;
      RECT 93.730 6.365 94.430 6.655 ;
      RECT 93.935 4.155 94.225 6.365 ;
      RECT 99.395 2.095 101.245 3.650 ;
      RECT 100.655 3.650 100.945 6.025 ;
      RECT 104.785 1.565 105.605 1.855 ;
      RECT 105.155 2.095 110.545 3.650 ;
      RECT 110.915 2.095 116.305 3.650 ;
      RECT 116.675 2.095 121.940 3.650 ;
      RECT 116.770 3.865 117.470 4.155 ;
      RECT 116.770 8.045 117.470 8.335 ;
      RECT 116.975 4.155 117.265 8.045 ;
      RECT 118.690 1.595 119.390 1.885 ;
      RECT 118.895 1.115 119.185 1.595 ;
      RECT 124.945 1.565 125.765 1.855 ;
      RECT 125.315 2.095 130.705 3.650 ;
      RECT 131.075 2.095 136.465 3.650 ;
      RECT 136.835 2.095 142.100 3.650 ;
      RECT 136.930 3.865 137.630 4.155 ;
      RECT 136.930 5.105 137.630 5.395 ;
      RECT 137.135 4.155 137.425 5.105 ;
      RECT 138.850 1.595 139.550 1.885 ;
      RECT 139.055 1.115 139.345 1.595 ;
    LAYER Metal3 ;
      RECT 8.770 4.640 57.470 5.020 ;
      RECT 28.930 5.480 60.350 5.860 ;
      RECT 43.330 6.320 94.430 6.700 ;
      RECT 49.090 7.160 88.670 7.540 ;
      RECT 60.815 4.520 89.425 4.720 ;
      RECT 68.290 5.060 137.630 5.440 ;
      RECT 71.170 8.000 117.470 8.380 ;
      RECT 72.335 5.780 100.945 5.980 ;
  END
END cml_aoi21_x1

END LIBRARY
