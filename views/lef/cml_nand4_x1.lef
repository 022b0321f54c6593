# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_nand4_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_nand4_x1 0 0 ;
  SIZE 216.000 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 82.895 0.300 83.185 1.855 ;
    END
  END A_P
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 88.655 0.300 88.945 1.855 ;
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
        RECT 42.575 0.300 42.865 1.855 ;
    END
  END C_P
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 62.735 0.300 63.025 1.855 ;
    END
  END C_N
  PIN D_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 177.935 0.300 178.225 1.855 ;
    END
  END D_P
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 198.095 0.300 198.385 1.855 ;
    END
  END D_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 141.935 3.895 142.225 6.500 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 147.695 3.895 147.985 6.500 ;
    END
  END Z_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 216.000 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 216.000 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 216.000 0.420 ;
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
      RECT 43.235 3.890 45.085 12.180 ;
      RECT 43.810 2.095 44.510 3.650 ;
      RECT 48.280 1.620 50.895 1.860 ;
      RECT 48.280 1.860 48.680 3.890 ;
      RECT 48.280 3.890 50.845 4.130 ;
      RECT 49.570 2.095 50.270 3.650 ;
      RECT 54.040 2.675 54.440 3.890 ;
      RECT 54.040 3.890 56.605 4.130 ;
      RECT 54.095 2.530 54.385 2.675 ;
      RECT 54.705 1.620 57.470 1.860 ;
      RECT 55.330 2.095 56.030 3.650 ;
      RECT 59.560 0.420 60.020 0.865 ;
      RECT 59.560 3.000 60.020 3.300 ;
      RECT 62.735 1.605 65.295 1.860 ;
      RECT 63.395 3.890 65.245 12.180 ;
      RECT 63.970 2.095 64.670 3.650 ;
      RECT 68.440 1.620 71.055 1.860 ;
      RECT 68.440 1.860 68.840 3.890 ;
      RECT 68.440 3.890 71.005 4.130 ;
      RECT 69.730 2.095 70.430 3.650 ;
      RECT 74.200 2.675 74.600 3.890 ;
      RECT 74.200 3.890 76.765 4.130 ;
      RECT 74.255 2.530 74.545 2.675 ;
      RECT 74.865 1.620 77.630 1.860 ;
      RECT 75.490 2.095 76.190 3.650 ;
      RECT 79.720 0.420 80.180 0.865 ;
      RECT 79.720 3.000 80.180 3.300 ;
      RECT 82.895 1.605 85.455 1.860 ;
      RECT 83.500 9.660 85.460 9.960 ;
      RECT 83.500 11.880 85.460 12.180 ;
      RECT 83.555 3.890 85.405 9.660 ;
      RECT 84.130 2.095 84.830 3.650 ;
      RECT 88.655 1.605 91.215 1.860 ;
      RECT 89.260 9.660 91.220 9.960 ;
      RECT 89.260 11.880 91.220 12.180 ;
      RECT 89.315 3.890 91.165 9.660 ;
      RECT 89.890 2.095 90.590 3.650 ;
      RECT 94.360 2.675 94.760 3.890 ;
      RECT 94.360 3.890 96.925 4.130 ;
      RECT 94.415 2.530 94.705 2.675 ;
      RECT 95.025 1.620 97.585 1.860 ;
      RECT 95.650 2.095 96.350 3.650 ;
      RECT 97.295 1.860 97.585 5.180 ;
      RECT 100.175 1.620 102.735 1.860 ;
      RECT 100.175 1.860 100.465 6.020 ;
      RECT 100.835 3.890 102.685 4.130 ;
      RECT 101.410 2.095 102.110 3.650 ;
      RECT 105.880 2.675 106.280 3.890 ;
      RECT 105.880 3.890 108.445 4.130 ;
      RECT 105.935 2.530 106.225 2.675 ;
      RECT 106.545 1.620 109.105 1.860 ;
      RECT 107.170 2.095 107.870 3.650 ;
      RECT 108.815 1.860 109.105 6.860 ;
      RECT 111.695 1.620 114.255 1.860 ;
      RECT 111.695 1.860 111.985 7.285 ;
      RECT 112.355 3.890 114.205 4.130 ;
      RECT 112.930 2.095 113.630 3.650 ;
      RECT 117.400 2.675 117.800 3.890 ;
      RECT 117.400 3.890 119.965 4.130 ;
      RECT 117.455 2.530 117.745 2.675 ;
      RECT 118.065 1.620 120.830 1.860 ;
      RECT 118.690 2.095 119.390 3.650 ;
      RECT 122.920 0.420 124.880 0.865 ;
      RECT 122.920 3.170 124.880 3.470 ;
      RECT 127.535 1.620 130.095 1.860 ;
      RECT 127.535 1.860 127.825 8.960 ;
      RECT 128.195 3.890 130.045 4.130 ;
      RECT 128.770 2.095 129.470 3.650 ;
      RECT 133.240 1.620 135.855 1.860 ;
      RECT 133.240 1.860 133.640 3.890 ;
      RECT 133.240 3.890 135.805 4.130 ;
      RECT 134.530 2.095 135.230 3.650 ;
      RECT 139.055 1.620 141.615 1.860 ;
      RECT 139.055 1.860 139.345 8.960 ;
      RECT 139.660 9.660 141.620 9.960 ;
      RECT 139.660 11.880 141.620 12.180 ;
      RECT 139.715 3.890 142.225 4.145 ;
      RECT 139.715 4.145 141.565 9.660 ;
      RECT 140.290 2.095 140.990 3.650 ;
      RECT 144.815 1.620 147.375 1.860 ;
      RECT 144.815 1.860 145.105 8.120 ;
      RECT 145.420 9.660 147.380 9.960 ;
      RECT 145.420 11.880 147.380 12.180 ;
      RECT 145.475 3.890 147.985 4.145 ;
      RECT 145.475 4.145 147.325 9.660 ;
      RECT 146.050 2.095 146.750 3.650 ;
      RECT 150.520 2.675 150.920 3.890 ;
      RECT 150.520 3.890 153.085 4.130 ;
      RECT 150.575 2.530 150.865 2.675 ;
      RECT 151.185 1.620 153.745 1.860 ;
      RECT 151.810 2.095 152.510 3.650 ;
      RECT 153.455 1.860 153.745 5.185 ;
      RECT 156.335 1.620 158.895 1.860 ;
      RECT 156.335 1.860 156.625 6.020 ;
      RECT 156.995 3.890 158.845 4.130 ;
      RECT 157.570 2.095 158.270 3.650 ;
      RECT 162.040 2.675 162.440 3.890 ;
      RECT 162.040 3.890 164.605 4.130 ;
      RECT 162.095 2.530 162.385 2.675 ;
      RECT 162.705 1.620 165.470 1.860 ;
      RECT 163.330 2.095 164.030 3.650 ;
      RECT 167.560 0.420 169.520 0.865 ;
      RECT 167.560 3.170 169.520 3.470 ;
      RECT 172.175 1.620 174.735 1.860 ;
      RECT 172.175 1.860 172.465 4.765 ;
      RECT 172.835 3.890 174.685 4.130 ;
      RECT 173.410 2.095 174.110 3.650 ;
      RECT 177.935 1.605 180.495 1.860 ;
      RECT 178.595 3.890 180.445 12.180 ;
      RECT 179.170 2.095 179.870 3.650 ;
      RECT 183.640 1.620 186.255 1.860 ;
      RECT 183.640 1.860 184.040 3.890 ;
      RECT 183.640 3.890 186.205 4.130 ;
      RECT 184.930 2.095 185.630 3.650 ;
      RECT 189.400 2.675 189.800 3.890 ;
      RECT 189.400 3.890 191.965 4.130 ;
      RECT 189.455 2.530 189.745 2.675 ;
      RECT 190.065 1.620 192.830 1.860 ;
      RECT 190.690 2.095 191.390 3.650 ;
      RECT 194.920 0.420 195.380 0.865 ;
      RECT 194.920 3.000 195.380 3.300 ;
      RECT 198.095 1.605 200.655 1.860 ;
      RECT 198.755 3.890 200.605 12.180 ;
      RECT 199.330 2.095 200.030 3.650 ;
      RECT 203.800 1.620 206.415 1.860 ;
      RECT 203.800 1.860 204.200 3.890 ;
      RECT 203.800 3.890 206.365 4.130 ;
      RECT 205.090 2.095 205.790 3.650 ;
      RECT 209.560 2.675 209.960 3.890 ;
      RECT 209.560 3.890 212.125 4.130 ;
      RECT 209.615 2.530 209.905 2.675 ;
      RECT 210.225 1.620 212.990 1.860 ;
      RECT 210.850 2.095 211.550 3.650 ;
      RECT 215.080 0.420 215.540 0.865 ;
      RECT 215.080 3.000 215.540 3.300 ;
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
      RECT 43.235 2.095 48.625 3.650 ;
      RECT 48.995 2.095 54.385 3.650 ;
      RECT 54.755 2.095 60.020 3.650 ;
      RECT 54.850 3.865 55.550 4.155 ;
      RECT 54.850 6.365 55.550 6.655 ;
      RECT 55.055 4.155 55.345 6.365 ;
      RECT 56.770 1.595 57.470 1.885 ;
      RECT 56.975 1.115 57.265 1.595 ;
      RECT 63.025 1.565 63.845 1.855 ;
      RECT 63.395 2.095 68.785 3.650 ;
      RECT 69.155 2.095 74.545 3.650 ;
      RECT 74.915 2.095 80.180 3.650 ;
      RECT 75.010 3.865 75.710 4.155 ;
      RECT 75.215 4.155 75.505 7.285 ;
      RECT 76.930 1.595 77.630 1.885 ;
      RECT 77.135 1.115 77.425 1.595 ;
      RECT 83.185 1.565 84.005 1.855 ;
      RECT 83.555 2.095 94.705 3.650 ;
      RECT 83.650 3.865 84.350 4.155 ;
      RECT 83.650 7.625 84.350 7.915 ;
      RECT 83.855 4.155 84.145 7.625 ;
      RECT 88.945 1.565 89.765 1.855 ;
      RECT 89.410 3.865 90.110 4.155 ;
      RECT 89.410 8.465 90.110 8.755 ;
      RECT 89.615 4.155 89.905 8.465 ;
      RECT 95.075 2.095 106.225 3.650 ;
      RECT 97.090 4.685 97.790 4.975 ;
      RECT 97.295 4.480 97.585 4.685 ;
      RECT 97.295 4.975 97.585 5.180 ;
      RECT 99.970 5.525 100.670 5.815 ;
      RECT 100.175 5.320 100.465 5.525 ;
      RECT 100.175 5.815 100.465 6.020 ;
      RECT 100.930 3.865 101.630 4.155 ;
      RECT 101.135 4.155 101.425 4.765 ;
      RECT 106.595 2.095 117.745 3.650 ;
      RECT 108.610 6.365 109.310 6.655 ;
      RECT 108.815 6.160 109.105 6.365 ;
      RECT 108.815 6.655 109.105 6.860 ;
      RECT 111.695 6.890 111.985 7.390 ;
      RECT 112.450 3.865 113.150 4.155 ;
      RECT 112.655 4.155 112.945 5.185 ;
      RECT 118.115 2.095 124.880 3.650 ;
      RECT 120.130 1.595 120.830 1.885 ;
      RECT 120.335 1.115 120.625 1.595 ;
      RECT 127.330 8.465 128.030 8.755 ;
      RECT 127.535 8.260 127.825 8.465 ;
      RECT 127.535 8.755 127.825 8.960 ;
      RECT 128.195 2.095 133.585 3.650 ;
      RECT 128.290 3.865 128.990 4.155 ;
      RECT 128.290 8.465 128.990 8.755 ;
      RECT 128.495 4.155 128.785 8.465 ;
      RECT 133.955 2.095 135.805 3.650 ;
      RECT 134.050 3.865 134.750 4.155 ;
      RECT 134.255 4.155 134.545 4.765 ;
      RECT 135.215 3.650 135.505 5.185 ;
      RECT 138.850 8.465 139.550 8.755 ;
      RECT 139.055 8.260 139.345 8.465 ;
      RECT 139.055 8.755 139.345 8.960 ;
      RECT 139.715 2.095 150.865 3.650 ;
      RECT 141.115 3.895 141.935 4.185 ;
      RECT 144.610 7.625 145.310 7.915 ;
      RECT 144.815 7.420 145.105 7.625 ;
      RECT 144.815 7.915 145.105 8.120 ;
      RECT 145.570 3.865 146.270 4.155 ;
      RECT 145.775 4.155 146.065 4.765 ;
      RECT 146.875 3.895 147.695 4.185 ;
      RECT 151.235 2.095 162.385 3.650 ;
      RECT 153.455 4.790 153.745 5.290 ;
      RECT 156.130 5.525 156.830 5.815 ;
      RECT 156.335 5.320 156.625 5.525 ;
      RECT 156.335 5.815 156.625 6.020 ;
      RECT 157.090 3.865 157.790 4.155 ;
      RECT 157.295 4.155 157.585 6.445 ;
      RECT 162.755 2.095 169.520 3.650 ;
      RECT 164.770 1.595 165.470 1.885 ;
      RECT 164.975 1.115 165.265 1.595 ;
      RECT 172.175 4.370 172.465 4.870 ;
      RECT 172.835 2.095 174.685 3.650 ;
      RECT 172.930 3.865 173.630 4.155 ;
      RECT 173.135 4.155 173.425 4.765 ;
      RECT 174.095 3.650 174.385 6.445 ;
      RECT 178.225 1.565 179.045 1.855 ;
      RECT 178.595 2.095 183.985 3.650 ;
      RECT 184.355 2.095 189.745 3.650 ;
      RECT 184.450 3.865 185.150 4.155 ;
      RECT 184.655 4.155 184.945 5.185 ;
      RECT 190.115 2.095 195.380 3.650 ;
      RECT 192.130 1.595 192.830 1.885 ;
      RECT 192.335 1.115 192.625 1.595 ;
      RECT 198.385 1.565 199.205 1.855 ;
      RECT 198.755 2.095 204.145 3.650 ;
      RECT 204.515 2.095 209.905 3.650 ;
      RECT 204.610 3.865 205.310 4.155 ;
      RECT 204.610 5.525 205.310 5.815 ;
      RECT 204.815 4.155 205.105 5.525 ;
      RECT 210.275 2.095 215.540 3.650 ;
      RECT 212.290 1.595 212.990 1.885 ;
      RECT 212.495 1.115 212.785 1.595 ;
    LAYER Metal3 ;
      RECT 8.770 4.640 97.790 5.020 ;
      RECT 28.930 5.480 100.670 5.860 ;
      RECT 54.850 6.320 109.310 6.700 ;
      RECT 75.215 7.040 111.985 7.240 ;
      RECT 83.650 7.580 145.310 7.960 ;
      RECT 89.410 8.420 139.550 8.800 ;
      RECT 101.135 4.520 134.545 4.720 ;
      RECT 112.655 4.940 135.505 5.140 ;
      RECT 145.775 4.520 173.425 4.720 ;
      RECT 153.455 4.940 184.945 5.140 ;
      RECT 156.130 5.480 205.310 5.860 ;
      RECT 157.295 6.200 174.385 6.400 ;
  END
END cml_nand4_x1

END LIBRARY
