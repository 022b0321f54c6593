# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_div2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_div2_x1 0 0 ;
  SIZE 131.520 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN CK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.255 0.300 2.545 1.885 ;
    END
  END CK_P
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.415 0.300 22.705 1.885 ;
    END
  END CK_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 95.855 3.865 96.145 6.500 ;
    END
  END Q_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 90.095 3.865 90.385 6.500 ;
    END
  END Q_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 131.520 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 131.520 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 131.520 0.420 ;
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
      RECT 42.575 1.620 45.135 1.860 ;
      RECT 42.575 1.860 42.865 5.605 ;
      RECT 43.180 9.660 45.140 9.960 ;
      RECT 43.180 11.880 45.140 12.180 ;
      RECT 43.235 3.890 45.085 9.660 ;
      RECT 43.535 3.865 43.825 3.890 ;
      RECT 43.810 2.095 44.510 3.650 ;
      RECT 48.335 1.620 50.895 1.860 ;
      RECT 48.335 1.860 48.625 6.445 ;
      RECT 48.940 9.660 50.900 9.960 ;
      RECT 48.940 11.880 50.900 12.180 ;
      RECT 48.995 3.890 50.845 9.660 ;
      RECT 49.295 3.865 49.585 3.890 ;
      RECT 49.570 2.095 50.270 3.650 ;
      RECT 54.040 2.880 54.440 4.130 ;
      RECT 54.095 2.735 54.385 2.880 ;
      RECT 54.440 3.890 56.605 4.130 ;
      RECT 54.705 1.620 57.265 1.860 ;
      RECT 55.330 2.095 56.030 3.650 ;
      RECT 56.975 1.860 57.265 5.185 ;
      RECT 59.855 1.620 62.415 1.860 ;
      RECT 59.855 1.860 60.145 4.765 ;
      RECT 60.515 3.890 60.815 4.130 ;
      RECT 60.815 3.865 61.105 4.155 ;
      RECT 61.090 2.095 61.790 3.650 ;
      RECT 61.105 3.890 62.365 4.130 ;
      RECT 65.560 2.880 65.960 4.130 ;
      RECT 65.615 2.735 65.905 2.880 ;
      RECT 65.960 3.890 68.125 4.130 ;
      RECT 66.225 1.620 68.495 1.860 ;
      RECT 66.850 2.095 67.550 3.650 ;
      RECT 68.495 1.595 68.785 1.885 ;
      RECT 71.080 0.420 73.040 0.865 ;
      RECT 71.080 3.170 73.040 3.470 ;
      RECT 75.695 1.620 78.255 1.860 ;
      RECT 75.695 1.860 75.985 6.865 ;
      RECT 76.355 3.890 76.655 4.130 ;
      RECT 76.655 3.865 76.945 4.155 ;
      RECT 76.930 2.095 77.630 3.650 ;
      RECT 76.945 3.890 78.205 4.130 ;
      RECT 81.455 1.620 84.015 1.860 ;
      RECT 81.455 1.860 81.745 6.025 ;
      RECT 82.115 3.890 82.415 4.130 ;
      RECT 82.415 3.865 82.705 4.155 ;
      RECT 82.690 2.095 83.390 3.650 ;
      RECT 82.705 3.890 83.965 4.130 ;
      RECT 87.215 1.620 89.775 1.860 ;
      RECT 87.215 1.860 87.505 6.865 ;
      RECT 87.820 9.660 89.780 9.960 ;
      RECT 87.820 11.880 89.780 12.180 ;
      RECT 87.875 3.890 90.095 4.130 ;
      RECT 87.875 4.130 89.725 9.660 ;
      RECT 88.175 3.865 88.465 3.890 ;
      RECT 88.450 2.095 89.150 3.650 ;
      RECT 90.095 3.865 90.385 4.155 ;
      RECT 92.975 1.620 95.535 1.860 ;
      RECT 92.975 1.860 93.265 6.025 ;
      RECT 93.580 9.660 95.540 9.960 ;
      RECT 93.580 11.880 95.540 12.180 ;
      RECT 93.635 3.890 95.855 4.130 ;
      RECT 93.635 4.130 95.485 9.660 ;
      RECT 93.935 3.865 94.225 3.890 ;
      RECT 94.210 2.095 94.910 3.650 ;
      RECT 95.855 3.865 96.145 4.155 ;
      RECT 98.680 2.880 99.080 4.130 ;
      RECT 98.735 2.735 99.025 2.880 ;
      RECT 99.080 3.890 101.245 4.130 ;
      RECT 99.345 1.620 101.905 1.860 ;
      RECT 99.970 2.095 100.670 3.650 ;
      RECT 101.615 1.860 101.905 4.765 ;
      RECT 104.495 1.620 107.055 1.860 ;
      RECT 104.495 1.860 104.785 5.185 ;
      RECT 105.155 3.890 105.455 4.130 ;
      RECT 105.455 3.865 105.745 4.155 ;
      RECT 105.730 2.095 106.430 3.650 ;
      RECT 105.745 3.890 107.005 4.130 ;
      RECT 110.200 2.880 110.600 4.130 ;
      RECT 110.255 2.735 110.545 2.880 ;
      RECT 110.600 3.890 112.765 4.130 ;
      RECT 110.865 1.620 113.135 1.860 ;
      RECT 111.490 2.095 112.190 3.650 ;
      RECT 113.135 1.595 113.425 1.885 ;
      RECT 115.720 0.420 117.680 0.865 ;
      RECT 115.720 3.170 117.680 3.470 ;
      RECT 120.335 1.620 122.895 1.860 ;
      RECT 120.335 1.860 120.625 6.445 ;
      RECT 120.995 3.890 121.295 4.130 ;
      RECT 121.295 3.865 121.585 4.155 ;
      RECT 121.570 2.095 122.270 3.650 ;
      RECT 121.585 3.890 122.845 4.130 ;
      RECT 126.095 1.620 128.655 1.860 ;
      RECT 126.095 1.860 126.385 5.605 ;
      RECT 126.755 3.890 127.055 4.130 ;
      RECT 127.055 3.865 127.345 4.155 ;
      RECT 127.330 2.095 128.030 3.650 ;
      RECT 127.345 3.890 128.605 4.130 ;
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
      RECT 42.575 5.210 42.865 5.710 ;
      RECT 43.235 2.095 54.385 3.650 ;
      RECT 43.535 3.865 43.825 6.025 ;
      RECT 48.335 6.050 48.625 6.550 ;
      RECT 49.295 3.865 49.585 6.865 ;
      RECT 54.755 2.095 65.905 3.650 ;
      RECT 56.975 4.790 57.265 5.290 ;
      RECT 59.855 4.370 60.145 4.870 ;
      RECT 60.815 3.865 61.105 7.285 ;
      RECT 66.275 2.095 73.040 3.650 ;
      RECT 68.495 1.115 68.785 1.885 ;
      RECT 75.695 6.470 75.985 6.970 ;
      RECT 76.355 2.095 83.965 3.650 ;
      RECT 76.655 3.865 76.945 6.025 ;
      RECT 77.615 3.650 77.905 7.285 ;
      RECT 81.455 5.630 81.745 6.130 ;
      RECT 82.415 3.865 82.705 6.865 ;
      RECT 87.215 6.470 87.505 6.970 ;
      RECT 87.875 2.095 99.025 3.650 ;
      RECT 88.175 3.865 88.465 5.605 ;
      RECT 92.975 5.630 93.265 6.130 ;
      RECT 93.935 3.865 94.225 6.445 ;
      RECT 99.395 2.095 110.545 3.650 ;
      RECT 101.615 4.370 101.905 4.870 ;
      RECT 104.495 4.790 104.785 5.290 ;
      RECT 105.455 3.865 105.745 4.765 ;
      RECT 110.915 2.095 117.680 3.650 ;
      RECT 113.135 1.115 113.425 1.885 ;
      RECT 120.335 6.050 120.625 6.550 ;
      RECT 120.995 2.095 128.605 3.650 ;
      RECT 121.295 3.865 121.585 5.605 ;
      RECT 122.255 3.650 122.545 4.765 ;
      RECT 126.095 5.210 126.385 5.710 ;
      RECT 127.055 3.865 127.345 6.445 ;
    LAYER Metal3 ;
      RECT 8.975 4.520 101.905 4.720 ;
      RECT 29.135 4.940 104.785 5.140 ;
      RECT 42.575 5.360 126.385 5.560 ;
      RECT 43.535 5.780 93.265 5.980 ;
      RECT 48.335 6.200 127.345 6.400 ;
      RECT 49.295 6.620 87.505 6.820 ;
      RECT 60.815 7.040 77.905 7.240 ;
      RECT 105.455 4.520 122.545 4.720 ;
  END
END cml_div2_x1

END LIBRARY
