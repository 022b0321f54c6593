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
        RECT 2.255 0.300 2.545 1.855 ;
    END
  END CK_P
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.415 0.300 22.705 1.855 ;
    END
  END CK_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 95.855 3.895 96.145 6.500 ;
    END
  END Q_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 90.095 3.895 90.385 6.500 ;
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
      RECT 42.575 1.620 45.135 1.860 ;
      RECT 42.575 1.860 42.865 6.860 ;
      RECT 43.180 9.660 45.140 9.960 ;
      RECT 43.180 11.880 45.140 12.180 ;
      RECT 43.235 3.890 45.085 9.660 ;
      RECT 43.810 2.095 44.510 3.650 ;
      RECT 48.335 1.620 50.895 1.860 ;
      RECT 48.335 1.860 48.625 8.120 ;
      RECT 48.940 9.660 50.900 9.960 ;
      RECT 48.940 11.880 50.900 12.180 ;
      RECT 48.995 3.890 50.845 9.660 ;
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
      RECT 66.225 1.620 68.990 1.860 ;
      RECT 66.850 2.095 67.550 3.650 ;
      RECT 71.080 0.420 73.040 0.865 ;
      RECT 71.080 3.170 73.040 3.470 ;
      RECT 75.695 1.620 78.255 1.860 ;
      RECT 75.695 1.860 75.985 8.545 ;
      RECT 76.355 3.890 78.205 4.130 ;
      RECT 76.930 2.095 77.630 3.650 ;
      RECT 81.455 1.620 84.015 1.860 ;
      RECT 81.455 1.860 81.745 7.285 ;
      RECT 82.115 3.890 83.965 4.130 ;
      RECT 82.690 2.095 83.390 3.650 ;
      RECT 87.215 1.620 89.775 1.860 ;
      RECT 87.215 1.860 87.505 8.545 ;
      RECT 87.820 9.660 89.780 9.960 ;
      RECT 87.820 11.880 89.780 12.180 ;
      RECT 87.875 3.890 90.385 4.145 ;
      RECT 87.875 4.145 89.725 9.660 ;
      RECT 88.450 2.095 89.150 3.650 ;
      RECT 92.975 1.620 95.535 1.860 ;
      RECT 92.975 1.860 93.265 7.285 ;
      RECT 93.580 9.660 95.540 9.960 ;
      RECT 93.580 11.880 95.540 12.180 ;
      RECT 93.635 3.890 96.145 4.145 ;
      RECT 93.635 4.145 95.485 9.660 ;
      RECT 94.210 2.095 94.910 3.650 ;
      RECT 98.680 2.675 99.080 3.890 ;
      RECT 98.680 3.890 101.245 4.130 ;
      RECT 98.735 2.530 99.025 2.675 ;
      RECT 99.345 1.620 101.905 1.860 ;
      RECT 99.970 2.095 100.670 3.650 ;
      RECT 101.615 1.860 101.905 5.180 ;
      RECT 104.495 1.620 107.055 1.860 ;
      RECT 104.495 1.860 104.785 6.020 ;
      RECT 105.155 3.890 107.005 4.130 ;
      RECT 105.730 2.095 106.430 3.650 ;
      RECT 110.200 2.675 110.600 3.890 ;
      RECT 110.200 3.890 112.765 4.130 ;
      RECT 110.255 2.530 110.545 2.675 ;
      RECT 110.865 1.620 113.630 1.860 ;
      RECT 111.490 2.095 112.190 3.650 ;
      RECT 115.720 0.420 117.680 0.865 ;
      RECT 115.720 3.170 117.680 3.470 ;
      RECT 120.335 1.620 122.895 1.860 ;
      RECT 120.335 1.860 120.625 8.120 ;
      RECT 120.995 3.890 122.845 4.130 ;
      RECT 121.570 2.095 122.270 3.650 ;
      RECT 126.095 1.620 128.655 1.860 ;
      RECT 126.095 1.860 126.385 6.860 ;
      RECT 126.755 3.890 128.605 4.130 ;
      RECT 127.330 2.095 128.030 3.650 ;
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
      RECT 42.370 6.365 43.070 6.655 ;
      RECT 42.575 6.160 42.865 6.365 ;
      RECT 42.575 6.655 42.865 6.860 ;
      RECT 43.235 2.095 54.385 3.650 ;
      RECT 43.330 3.865 44.030 4.155 ;
      RECT 43.535 4.155 43.825 7.285 ;
      RECT 48.130 7.625 48.830 7.915 ;
      RECT 48.335 7.420 48.625 7.625 ;
      RECT 48.335 7.915 48.625 8.120 ;
      RECT 49.090 3.865 49.790 4.155 ;
      RECT 49.295 4.155 49.585 8.545 ;
      RECT 54.755 2.095 65.905 3.650 ;
      RECT 56.770 5.525 57.470 5.815 ;
      RECT 56.975 5.320 57.265 5.525 ;
      RECT 56.975 5.815 57.265 6.020 ;
      RECT 59.650 4.685 60.350 4.975 ;
      RECT 59.855 4.480 60.145 4.685 ;
      RECT 59.855 4.975 60.145 5.180 ;
      RECT 60.610 3.865 61.310 4.155 ;
      RECT 60.815 4.155 61.105 8.965 ;
      RECT 66.275 2.095 73.040 3.650 ;
      RECT 68.290 1.595 68.990 1.885 ;
      RECT 68.495 1.115 68.785 1.595 ;
      RECT 75.695 8.150 75.985 8.650 ;
      RECT 76.355 2.095 83.965 3.650 ;
      RECT 76.450 3.865 77.150 4.155 ;
      RECT 76.655 4.155 76.945 7.285 ;
      RECT 77.615 3.650 77.905 8.965 ;
      RECT 81.455 6.890 81.745 7.390 ;
      RECT 82.210 3.865 82.910 4.155 ;
      RECT 82.415 4.155 82.705 8.545 ;
      RECT 87.215 8.150 87.505 8.650 ;
      RECT 87.875 2.095 99.025 3.650 ;
      RECT 87.970 3.865 88.670 4.155 ;
      RECT 87.970 6.365 88.670 6.655 ;
      RECT 88.175 4.155 88.465 6.365 ;
      RECT 89.275 3.895 90.095 4.185 ;
      RECT 92.975 6.890 93.265 7.390 ;
      RECT 93.730 3.865 94.430 4.155 ;
      RECT 93.730 7.625 94.430 7.915 ;
      RECT 93.935 4.155 94.225 7.625 ;
      RECT 95.035 3.895 95.855 4.185 ;
      RECT 99.395 2.095 110.545 3.650 ;
      RECT 101.410 4.685 102.110 4.975 ;
      RECT 101.615 4.480 101.905 4.685 ;
      RECT 101.615 4.975 101.905 5.180 ;
      RECT 104.290 5.525 104.990 5.815 ;
      RECT 104.495 5.320 104.785 5.525 ;
      RECT 104.495 5.815 104.785 6.020 ;
      RECT 105.250 3.865 105.950 4.155 ;
      RECT 105.455 4.155 105.745 4.765 ;
      RECT 110.915 2.095 117.680 3.650 ;
      RECT 112.930 1.595 113.630 1.885 ;
      RECT 113.135 1.115 113.425 1.595 ;
      RECT 120.130 7.625 120.830 7.915 ;
      RECT 120.335 7.420 120.625 7.625 ;
      RECT 120.335 7.915 120.625 8.120 ;
      RECT 120.995 2.095 128.605 3.650 ;
      RECT 121.090 3.865 121.790 4.155 ;
      RECT 121.090 6.365 121.790 6.655 ;
      RECT 121.295 4.155 121.585 6.365 ;
      RECT 122.255 3.650 122.545 4.765 ;
      RECT 125.890 6.365 126.590 6.655 ;
      RECT 126.095 6.160 126.385 6.365 ;
      RECT 126.095 6.655 126.385 6.860 ;
      RECT 126.850 3.865 127.550 4.155 ;
      RECT 126.850 7.625 127.550 7.915 ;
      RECT 127.055 4.155 127.345 7.625 ;
    LAYER Metal3 ;
      RECT 8.770 4.640 102.110 5.020 ;
      RECT 28.930 5.480 104.990 5.860 ;
      RECT 42.370 6.320 126.590 6.700 ;
      RECT 43.535 7.040 93.265 7.240 ;
      RECT 48.130 7.580 127.550 7.960 ;
      RECT 49.295 8.300 87.505 8.500 ;
      RECT 60.815 8.720 77.905 8.920 ;
      RECT 105.455 4.520 122.545 4.720 ;
  END
END cml_div2_x1

END LIBRARY
