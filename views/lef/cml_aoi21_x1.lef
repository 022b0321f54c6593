# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_aoi21_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_aoi21_x1 0 0 ;
  SIZE 144.480 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN A1_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.255 0.300 2.545 1.885 ;
    END
  END A1_P
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.415 0.300 22.705 1.885 ;
    END
  END A1_N
  PIN A2_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 82.895 0.300 83.185 1.885 ;
    END
  END A2_P
  PIN A2_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 88.655 0.300 88.945 1.885 ;
    END
  END A2_N
  PIN B1_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 42.575 0.300 42.865 1.885 ;
    END
  END B1_P
  PIN B1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 62.735 0.300 63.025 1.885 ;
    END
  END B1_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 85.775 3.865 86.065 6.500 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 91.535 3.865 91.825 6.500 ;
    END
  END Z_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 144.480 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 144.480 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 144.480 0.420 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 2.255 1.595 2.545 1.885 ;
      RECT 2.545 1.620 4.815 1.860 ;
      RECT 2.915 3.890 4.765 12.180 ;
      RECT 3.490 2.095 4.190 3.650 ;
      RECT 7.960 1.620 10.575 1.860 ;
      RECT 7.960 1.860 8.360 3.890 ;
      RECT 7.960 3.890 8.975 4.130 ;
      RECT 8.975 3.865 9.265 4.155 ;
      RECT 9.250 2.095 9.950 3.650 ;
      RECT 9.265 3.890 10.525 4.130 ;
      RECT 13.720 2.880 14.120 4.130 ;
      RECT 13.775 2.735 14.065 2.880 ;
      RECT 14.120 3.890 16.285 4.130 ;
      RECT 14.385 1.620 16.655 1.860 ;
      RECT 15.010 2.095 15.710 3.650 ;
      RECT 16.655 1.595 16.945 1.885 ;
      RECT 19.240 0.420 19.700 0.865 ;
      RECT 19.240 3.000 19.700 3.300 ;
      RECT 22.415 1.595 22.705 1.885 ;
      RECT 22.705 1.620 24.975 1.860 ;
      RECT 23.075 3.890 24.925 12.180 ;
      RECT 23.650 2.095 24.350 3.650 ;
      RECT 28.120 1.620 30.735 1.860 ;
      RECT 28.120 1.860 28.520 3.890 ;
      RECT 28.120 3.890 29.135 4.130 ;
      RECT 29.135 3.865 29.425 4.155 ;
      RECT 29.410 2.095 30.110 3.650 ;
      RECT 29.425 3.890 30.685 4.130 ;
      RECT 33.880 2.880 34.280 4.130 ;
      RECT 33.935 2.735 34.225 2.880 ;
      RECT 34.280 3.890 36.445 4.130 ;
      RECT 34.545 1.620 36.815 1.860 ;
      RECT 35.170 2.095 35.870 3.650 ;
      RECT 36.815 1.595 37.105 1.885 ;
      RECT 39.400 0.420 39.860 0.865 ;
      RECT 39.400 3.000 39.860 3.300 ;
      RECT 42.575 1.595 42.865 1.885 ;
      RECT 42.865 1.620 45.135 1.860 ;
      RECT 43.235 3.890 45.085 12.180 ;
      RECT 43.810 2.095 44.510 3.650 ;
      RECT 48.280 1.620 50.895 1.860 ;
      RECT 48.280 1.860 48.680 3.890 ;
      RECT 48.280 3.890 50.845 4.130 ;
      RECT 49.570 2.095 50.270 3.650 ;
      RECT 54.040 2.880 54.440 3.890 ;
      RECT 54.040 3.890 55.055 4.130 ;
      RECT 54.095 2.735 54.385 2.880 ;
      RECT 54.705 1.620 56.975 1.860 ;
      RECT 55.055 3.865 55.345 4.155 ;
      RECT 55.330 2.095 56.030 3.650 ;
      RECT 55.345 3.890 56.605 4.130 ;
      RECT 56.975 1.595 57.265 1.885 ;
      RECT 59.560 0.420 60.020 0.865 ;
      RECT 59.560 3.000 60.020 3.300 ;
      RECT 62.735 1.595 63.025 1.885 ;
      RECT 63.025 1.620 65.295 1.860 ;
      RECT 63.395 3.890 65.245 12.180 ;
      RECT 63.970 2.095 64.670 3.650 ;
      RECT 68.440 1.620 71.055 1.860 ;
      RECT 68.440 1.860 68.840 3.890 ;
      RECT 68.440 3.890 71.005 4.130 ;
      RECT 69.730 2.095 70.430 3.650 ;
      RECT 74.200 2.880 74.600 3.890 ;
      RECT 74.200 3.890 75.215 4.130 ;
      RECT 74.255 2.735 74.545 2.880 ;
      RECT 74.865 1.620 77.135 1.860 ;
      RECT 75.215 3.865 75.505 4.155 ;
      RECT 75.490 2.095 76.190 3.650 ;
      RECT 75.505 3.890 76.765 4.130 ;
      RECT 77.135 1.595 77.425 1.885 ;
      RECT 79.720 0.420 80.180 0.865 ;
      RECT 79.720 3.000 80.180 3.300 ;
      RECT 82.895 1.595 83.185 1.885 ;
      RECT 83.185 1.620 85.455 1.860 ;
      RECT 83.500 9.660 85.460 9.960 ;
      RECT 83.500 11.880 85.460 12.180 ;
      RECT 83.555 3.890 85.775 4.130 ;
      RECT 83.555 4.130 85.405 9.660 ;
      RECT 83.855 3.865 84.145 3.890 ;
      RECT 84.130 2.095 84.830 3.650 ;
      RECT 85.775 3.865 86.065 4.155 ;
      RECT 88.655 1.595 88.945 1.885 ;
      RECT 88.945 1.620 91.215 1.860 ;
      RECT 89.260 9.660 91.220 9.960 ;
      RECT 89.260 11.880 91.220 12.180 ;
      RECT 89.315 3.890 91.535 4.130 ;
      RECT 89.315 4.130 91.165 9.660 ;
      RECT 89.615 3.865 89.905 3.890 ;
      RECT 89.890 2.095 90.590 3.650 ;
      RECT 91.535 3.865 91.825 4.155 ;
      RECT 94.360 2.880 94.760 4.130 ;
      RECT 94.415 2.735 94.705 2.880 ;
      RECT 94.760 3.890 96.925 4.130 ;
      RECT 95.025 1.620 97.585 1.860 ;
      RECT 95.650 2.095 96.350 3.650 ;
      RECT 97.295 1.860 97.585 4.765 ;
      RECT 100.175 1.620 102.735 1.860 ;
      RECT 100.175 1.860 100.465 5.185 ;
      RECT 100.835 3.890 101.135 4.130 ;
      RECT 101.135 3.865 101.425 4.155 ;
      RECT 101.410 2.095 102.110 3.650 ;
      RECT 101.425 3.890 102.685 4.130 ;
      RECT 105.880 2.880 106.280 4.130 ;
      RECT 105.935 2.735 106.225 2.880 ;
      RECT 106.280 3.890 108.445 4.130 ;
      RECT 106.545 1.620 109.105 1.860 ;
      RECT 107.170 2.095 107.870 3.650 ;
      RECT 108.815 1.860 109.105 6.025 ;
      RECT 111.695 1.620 114.255 1.860 ;
      RECT 111.695 1.860 111.985 5.605 ;
      RECT 112.355 3.890 112.655 4.130 ;
      RECT 112.655 3.865 112.945 4.155 ;
      RECT 112.930 2.095 113.630 3.650 ;
      RECT 112.945 3.890 114.205 4.130 ;
      RECT 117.400 2.880 117.800 4.130 ;
      RECT 117.455 2.735 117.745 2.880 ;
      RECT 117.800 3.890 119.965 4.130 ;
      RECT 118.065 1.620 120.335 1.860 ;
      RECT 118.690 2.095 119.390 3.650 ;
      RECT 120.335 1.595 120.625 1.885 ;
      RECT 122.920 0.420 124.880 0.865 ;
      RECT 122.920 3.170 124.880 3.470 ;
      RECT 127.535 1.620 130.095 1.860 ;
      RECT 127.535 1.860 127.825 6.865 ;
      RECT 128.195 3.890 128.495 4.130 ;
      RECT 128.495 3.865 128.785 4.155 ;
      RECT 128.770 2.095 129.470 3.650 ;
      RECT 128.785 3.890 130.045 4.130 ;
      RECT 133.295 1.620 135.855 1.860 ;
      RECT 133.295 1.860 133.585 6.445 ;
      RECT 133.955 3.890 134.255 4.130 ;
      RECT 134.255 3.865 134.545 4.155 ;
      RECT 134.530 2.095 135.230 3.650 ;
      RECT 134.545 3.890 135.805 4.130 ;
      RECT 139.000 1.620 141.615 1.860 ;
      RECT 139.000 1.860 139.400 3.890 ;
      RECT 139.000 3.890 141.565 4.130 ;
      RECT 140.290 2.095 140.990 3.650 ;
    LAYER Metal2 ;
      RECT 2.915 2.095 8.305 3.650 ;
      RECT 8.675 2.095 14.065 3.650 ;
      RECT 8.975 3.865 9.265 4.765 ;
      RECT 14.435 2.095 19.700 3.650 ;
      RECT 16.655 1.115 16.945 1.885 ;
      RECT 23.075 2.095 28.465 3.650 ;
      RECT 28.835 2.095 34.225 3.650 ;
      RECT 29.135 3.865 29.425 5.185 ;
      RECT 34.595 2.095 39.860 3.650 ;
      RECT 36.815 1.115 37.105 1.885 ;
      RECT 43.235 2.095 48.625 3.650 ;
      RECT 48.995 2.095 54.385 3.650 ;
      RECT 54.755 2.095 60.020 3.650 ;
      RECT 55.055 3.865 55.345 5.605 ;
      RECT 56.975 1.115 57.265 1.885 ;
      RECT 63.395 2.095 68.785 3.650 ;
      RECT 69.155 2.095 74.545 3.650 ;
      RECT 74.915 2.095 80.180 3.650 ;
      RECT 75.215 3.865 75.505 6.025 ;
      RECT 77.135 1.115 77.425 1.885 ;
      RECT 83.555 2.095 94.705 3.650 ;
      RECT 83.855 3.865 84.145 6.445 ;
      RECT 89.615 3.865 89.905 6.865 ;
      RECT 95.075 2.095 106.225 3.650 ;
      RECT 97.295 4.370 97.585 4.870 ;
      RECT 100.175 4.790 100.465 5.290 ;
      RECT 101.135 3.865 101.425 4.765 ;
      RECT 106.595 2.095 117.745 3.650 ;
      RECT 108.815 5.630 109.105 6.130 ;
      RECT 111.695 5.210 111.985 5.710 ;
      RECT 112.655 3.865 112.945 5.185 ;
      RECT 118.115 2.095 124.880 3.650 ;
      RECT 120.335 1.115 120.625 1.885 ;
      RECT 127.535 6.470 127.825 6.970 ;
      RECT 128.195 2.095 130.045 3.650 ;
      RECT 128.495 3.865 128.785 6.865 ;
      RECT 129.455 3.650 129.745 4.765 ;
      RECT 133.295 6.050 133.585 6.550 ;
      RECT 133.955 2.095 139.345 3.650 ;
      RECT 134.255 3.865 134.545 6.445 ;
      RECT 139.715 2.095 141.565 3.650 ;
      RECT 140.975 3.650 141.265 5.185 ;
    LAYER Metal3 ;
      RECT 8.975 4.520 97.585 4.720 ;
      RECT 29.135 4.940 100.465 5.140 ;
      RECT 55.055 5.360 111.985 5.560 ;
      RECT 75.215 5.780 109.105 5.980 ;
      RECT 83.855 6.200 134.545 6.400 ;
      RECT 89.615 6.620 128.785 6.820 ;
      RECT 101.135 4.520 129.745 4.720 ;
      RECT 112.655 4.940 141.265 5.140 ;
  END
END cml_aoi21_x1

END LIBRARY
