# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_aoi22_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_aoi22_x1 0 0 ;
  SIZE 223.680 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN A1_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 82.895 0.300 83.185 1.885 ;
    END
  END A1_P
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 88.655 0.300 88.945 1.885 ;
    END
  END A1_N
  PIN A2_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.255 0.300 2.545 1.885 ;
    END
  END A2_P
  PIN A2_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.415 0.300 22.705 1.885 ;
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
  PIN B2_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 162.095 0.300 162.385 1.885 ;
    END
  END B2_P
  PIN B2_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 167.855 0.300 168.145 1.885 ;
    END
  END B2_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 164.975 3.865 165.265 6.500 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 170.735 3.865 171.025 6.500 ;
    END
  END Z_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 223.680 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 223.680 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 223.680 0.420 ;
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
      RECT 48.280 3.890 49.295 4.130 ;
      RECT 49.295 3.865 49.585 4.155 ;
      RECT 49.570 2.095 50.270 3.650 ;
      RECT 49.585 3.890 50.845 4.130 ;
      RECT 54.040 2.880 54.440 4.130 ;
      RECT 54.095 2.735 54.385 2.880 ;
      RECT 54.440 3.890 56.605 4.130 ;
      RECT 54.705 1.620 56.975 1.860 ;
      RECT 55.330 2.095 56.030 3.650 ;
      RECT 56.975 1.595 57.265 1.885 ;
      RECT 59.560 0.420 60.020 0.865 ;
      RECT 59.560 3.000 60.020 3.300 ;
      RECT 62.735 1.595 63.025 1.885 ;
      RECT 63.025 1.620 65.295 1.860 ;
      RECT 63.395 3.890 65.245 12.180 ;
      RECT 63.970 2.095 64.670 3.650 ;
      RECT 68.440 1.620 71.055 1.860 ;
      RECT 68.440 1.860 68.840 3.890 ;
      RECT 68.440 3.890 69.455 4.130 ;
      RECT 69.455 3.865 69.745 4.155 ;
      RECT 69.730 2.095 70.430 3.650 ;
      RECT 69.745 3.890 71.005 4.130 ;
      RECT 74.200 2.880 74.600 4.130 ;
      RECT 74.255 2.735 74.545 2.880 ;
      RECT 74.600 3.890 76.765 4.130 ;
      RECT 74.865 1.620 77.135 1.860 ;
      RECT 75.490 2.095 76.190 3.650 ;
      RECT 77.135 1.595 77.425 1.885 ;
      RECT 79.720 0.420 80.180 0.865 ;
      RECT 79.720 3.000 80.180 3.300 ;
      RECT 82.895 1.595 83.185 1.885 ;
      RECT 83.185 1.620 85.455 1.860 ;
      RECT 83.500 9.660 85.460 9.960 ;
      RECT 83.500 11.880 85.460 12.180 ;
      RECT 83.555 3.890 85.405 9.660 ;
      RECT 83.855 3.865 84.145 3.890 ;
      RECT 84.130 2.095 84.830 3.650 ;
      RECT 88.655 1.595 88.945 1.885 ;
      RECT 88.945 1.620 91.215 1.860 ;
      RECT 89.260 9.660 91.220 9.960 ;
      RECT 89.260 11.880 91.220 12.180 ;
      RECT 89.315 3.890 91.165 9.660 ;
      RECT 89.615 3.865 89.905 3.890 ;
      RECT 89.890 2.095 90.590 3.650 ;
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
      RECT 106.545 1.620 108.815 1.860 ;
      RECT 107.170 2.095 107.870 3.650 ;
      RECT 108.815 1.595 109.105 1.885 ;
      RECT 111.400 0.420 113.360 0.865 ;
      RECT 111.400 3.170 113.360 3.470 ;
      RECT 116.015 1.620 118.575 1.860 ;
      RECT 116.015 1.860 116.305 6.865 ;
      RECT 116.675 3.890 116.975 4.130 ;
      RECT 116.975 3.865 117.265 4.155 ;
      RECT 117.250 2.095 117.950 3.650 ;
      RECT 117.265 3.890 118.525 4.130 ;
      RECT 121.775 1.620 124.335 1.860 ;
      RECT 121.775 1.860 122.065 6.865 ;
      RECT 122.435 3.890 124.285 12.180 ;
      RECT 123.010 2.095 123.710 3.650 ;
      RECT 127.480 1.620 130.095 1.860 ;
      RECT 127.480 1.860 127.880 3.890 ;
      RECT 127.480 3.890 130.045 4.130 ;
      RECT 128.770 2.095 129.470 3.650 ;
      RECT 133.240 2.880 133.640 3.890 ;
      RECT 133.240 3.890 134.255 4.130 ;
      RECT 133.295 2.735 133.585 2.880 ;
      RECT 133.905 1.620 136.175 1.860 ;
      RECT 134.255 3.865 134.545 4.155 ;
      RECT 134.530 2.095 135.230 3.650 ;
      RECT 134.545 3.890 135.805 4.130 ;
      RECT 136.175 1.595 136.465 1.885 ;
      RECT 138.760 0.420 139.220 0.865 ;
      RECT 138.760 3.000 139.220 3.300 ;
      RECT 141.935 1.620 144.495 1.860 ;
      RECT 141.935 1.860 142.225 6.445 ;
      RECT 142.595 3.890 144.445 12.180 ;
      RECT 143.170 2.095 143.870 3.650 ;
      RECT 147.640 1.620 150.255 1.860 ;
      RECT 147.640 1.860 148.040 3.890 ;
      RECT 147.640 3.890 150.205 4.130 ;
      RECT 148.930 2.095 149.630 3.650 ;
      RECT 153.400 2.880 153.800 3.890 ;
      RECT 153.400 3.890 154.415 4.130 ;
      RECT 153.455 2.735 153.745 2.880 ;
      RECT 154.065 1.620 156.335 1.860 ;
      RECT 154.415 3.865 154.705 4.155 ;
      RECT 154.690 2.095 155.390 3.650 ;
      RECT 154.705 3.890 155.965 4.130 ;
      RECT 156.335 1.595 156.625 1.885 ;
      RECT 158.920 0.420 159.380 0.865 ;
      RECT 158.920 3.000 159.380 3.300 ;
      RECT 162.095 1.595 162.385 1.885 ;
      RECT 162.385 1.620 164.655 1.860 ;
      RECT 162.700 9.660 164.660 9.960 ;
      RECT 162.700 11.880 164.660 12.180 ;
      RECT 162.755 3.890 164.975 4.130 ;
      RECT 162.755 4.130 164.605 9.660 ;
      RECT 163.055 3.865 163.345 3.890 ;
      RECT 163.330 2.095 164.030 3.650 ;
      RECT 164.975 3.865 165.265 4.155 ;
      RECT 167.855 1.595 168.145 1.885 ;
      RECT 168.145 1.620 170.415 1.860 ;
      RECT 168.460 9.660 170.420 9.960 ;
      RECT 168.460 11.880 170.420 12.180 ;
      RECT 168.515 3.890 170.735 4.130 ;
      RECT 168.515 4.130 170.365 9.660 ;
      RECT 168.815 3.865 169.105 3.890 ;
      RECT 169.090 2.095 169.790 3.650 ;
      RECT 170.735 3.865 171.025 4.155 ;
      RECT 173.560 2.880 173.960 4.130 ;
      RECT 173.615 2.735 173.905 2.880 ;
      RECT 173.960 3.890 176.125 4.130 ;
      RECT 174.225 1.620 176.785 1.860 ;
      RECT 174.850 2.095 175.550 3.650 ;
      RECT 176.495 1.860 176.785 5.605 ;
      RECT 179.375 1.620 181.935 1.860 ;
      RECT 179.375 1.860 179.665 6.025 ;
      RECT 180.035 3.890 180.335 4.130 ;
      RECT 180.335 3.865 180.625 4.155 ;
      RECT 180.610 2.095 181.310 3.650 ;
      RECT 180.625 3.890 181.885 4.130 ;
      RECT 185.080 2.880 185.480 4.130 ;
      RECT 185.135 2.735 185.425 2.880 ;
      RECT 185.480 3.890 187.645 4.130 ;
      RECT 185.745 1.620 188.305 1.860 ;
      RECT 186.370 2.095 187.070 3.650 ;
      RECT 188.015 1.860 188.305 5.185 ;
      RECT 190.895 1.620 193.455 1.860 ;
      RECT 190.895 1.860 191.185 4.765 ;
      RECT 191.555 3.890 191.855 4.130 ;
      RECT 191.855 3.865 192.145 4.155 ;
      RECT 192.130 2.095 192.830 3.650 ;
      RECT 192.145 3.890 193.405 4.130 ;
      RECT 196.600 2.880 197.000 4.130 ;
      RECT 196.655 2.735 196.945 2.880 ;
      RECT 197.000 3.890 199.165 4.130 ;
      RECT 197.265 1.620 199.535 1.860 ;
      RECT 197.890 2.095 198.590 3.650 ;
      RECT 199.535 1.595 199.825 1.885 ;
      RECT 202.120 0.420 204.080 0.865 ;
      RECT 202.120 3.170 204.080 3.470 ;
      RECT 206.735 1.620 209.295 1.860 ;
      RECT 206.735 1.860 207.025 6.865 ;
      RECT 207.395 3.890 207.695 4.130 ;
      RECT 207.695 3.865 207.985 4.155 ;
      RECT 207.970 2.095 208.670 3.650 ;
      RECT 207.985 3.890 209.245 4.130 ;
      RECT 212.495 1.620 215.055 1.860 ;
      RECT 212.495 1.860 212.785 6.445 ;
      RECT 213.155 3.890 213.455 4.130 ;
      RECT 213.455 3.865 213.745 4.155 ;
      RECT 213.730 2.095 214.430 3.650 ;
      RECT 213.745 3.890 215.005 4.130 ;
      RECT 218.200 1.620 220.815 1.860 ;
      RECT 218.200 1.860 218.600 3.890 ;
      RECT 218.200 3.890 220.765 4.130 ;
      RECT 219.490 2.095 220.190 3.650 ;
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
      RECT 49.295 3.865 49.585 5.605 ;
      RECT 54.755 2.095 60.020 3.650 ;
      RECT 56.975 1.115 57.265 1.885 ;
      RECT 63.395 2.095 68.785 3.650 ;
      RECT 69.155 2.095 74.545 3.650 ;
      RECT 69.455 3.865 69.745 6.025 ;
      RECT 74.915 2.095 80.180 3.650 ;
      RECT 77.135 1.115 77.425 1.885 ;
      RECT 83.555 2.095 94.705 3.650 ;
      RECT 83.855 3.865 84.145 6.445 ;
      RECT 89.615 3.865 89.905 6.865 ;
      RECT 95.075 2.095 106.225 3.650 ;
      RECT 97.295 4.370 97.585 4.870 ;
      RECT 100.175 4.790 100.465 5.290 ;
      RECT 101.135 3.865 101.425 4.765 ;
      RECT 106.595 2.095 113.360 3.650 ;
      RECT 108.815 1.115 109.105 1.885 ;
      RECT 116.015 6.470 116.305 6.970 ;
      RECT 116.675 2.095 118.525 3.650 ;
      RECT 116.975 3.865 117.265 6.865 ;
      RECT 117.935 3.650 118.225 4.765 ;
      RECT 121.775 6.470 122.065 6.970 ;
      RECT 122.435 2.095 127.825 3.650 ;
      RECT 128.195 2.095 133.585 3.650 ;
      RECT 133.955 2.095 139.220 3.650 ;
      RECT 134.255 3.865 134.545 4.765 ;
      RECT 136.175 1.115 136.465 1.885 ;
      RECT 141.935 6.050 142.225 6.550 ;
      RECT 142.595 2.095 147.985 3.650 ;
      RECT 148.355 2.095 153.745 3.650 ;
      RECT 154.115 2.095 159.380 3.650 ;
      RECT 154.415 3.865 154.705 5.185 ;
      RECT 156.335 1.115 156.625 1.885 ;
      RECT 162.755 2.095 173.905 3.650 ;
      RECT 163.055 3.865 163.345 6.445 ;
      RECT 168.815 3.865 169.105 6.865 ;
      RECT 174.275 2.095 185.425 3.650 ;
      RECT 176.495 5.210 176.785 5.710 ;
      RECT 179.375 5.630 179.665 6.130 ;
      RECT 180.335 3.865 180.625 5.605 ;
      RECT 185.795 2.095 196.945 3.650 ;
      RECT 188.015 4.790 188.305 5.290 ;
      RECT 190.895 4.370 191.185 4.870 ;
      RECT 191.855 3.865 192.145 4.765 ;
      RECT 197.315 2.095 204.080 3.650 ;
      RECT 199.535 1.115 199.825 1.885 ;
      RECT 206.735 6.470 207.025 6.970 ;
      RECT 207.395 2.095 209.245 3.650 ;
      RECT 207.695 3.865 207.985 6.865 ;
      RECT 208.655 3.650 208.945 5.605 ;
      RECT 212.495 6.050 212.785 6.550 ;
      RECT 213.155 2.095 218.545 3.650 ;
      RECT 213.455 3.865 213.745 6.445 ;
      RECT 218.915 2.095 220.765 3.650 ;
      RECT 220.175 3.650 220.465 4.765 ;
    LAYER Metal3 ;
      RECT 8.975 4.520 97.585 4.720 ;
      RECT 29.135 4.940 100.465 5.140 ;
      RECT 49.295 5.360 176.785 5.560 ;
      RECT 69.455 5.780 179.665 5.980 ;
      RECT 83.855 6.200 142.225 6.400 ;
      RECT 89.615 6.620 122.065 6.820 ;
      RECT 101.135 4.520 118.225 4.720 ;
      RECT 134.255 4.520 191.185 4.720 ;
      RECT 154.415 4.940 188.305 5.140 ;
      RECT 163.055 6.200 213.745 6.400 ;
      RECT 168.815 6.620 207.985 6.820 ;
      RECT 180.335 5.360 208.945 5.560 ;
      RECT 191.855 4.520 220.465 4.720 ;
  END
END cml_aoi22_x1

END LIBRARY
