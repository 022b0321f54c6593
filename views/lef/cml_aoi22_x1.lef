# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_aoi22_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_aoi22_x1 0 0 ;
  SIZE 221.760 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN A1_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 42.575 0.300 42.865 1.855 ;
    END
  END A1_P
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 48.335 0.300 48.625 1.855 ;
    END
  END A1_N
  PIN A2_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.255 0.300 2.545 1.855 ;
    END
  END A2_P
  PIN A2_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.415 0.300 22.705 1.855 ;
    END
  END A2_N
  PIN B1_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 183.695 0.300 183.985 1.855 ;
    END
  END B1_P
  PIN B1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 203.855 0.300 204.145 1.855 ;
    END
  END B1_N
  PIN B2_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 121.775 0.300 122.065 1.855 ;
    END
  END B2_P
  PIN B2_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 127.535 0.300 127.825 1.855 ;
    END
  END B2_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 124.655 3.895 124.945 6.500 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 130.415 3.895 130.705 6.500 ;
    END
  END Z_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 221.760 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 221.760 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 221.760 0.420 ;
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
      RECT 43.235 3.890 45.085 9.660 ;
      RECT 43.810 2.095 44.510 3.650 ;
      RECT 48.335 1.605 50.895 1.860 ;
      RECT 48.940 9.660 50.900 9.960 ;
      RECT 48.940 11.880 50.900 12.180 ;
      RECT 48.995 3.890 50.845 9.660 ;
      RECT 49.570 2.095 50.270 3.650 ;
      RECT 54.040 2.675 54.440 3.890 ;
      RECT 54.040 3.890 56.605 4.130 ;
      RECT 54.095 2.530 54.385 2.675 ;
      RECT 54.705 1.620 57.265 1.860 ;
      RECT 55.330 2.095 56.030 3.650 ;
      RECT 56.975 1.860 57.265 5.180 ;
      RECT 59.855 1.620 62.415 1.860 ;
      RECT 59.855 1.860 60.145 5.605 ;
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
      RECT 75.695 1.860 75.985 6.865 ;
      RECT 76.355 3.890 78.205 4.130 ;
      RECT 76.930 2.095 77.630 3.650 ;
      RECT 81.455 1.620 84.015 1.860 ;
      RECT 81.455 1.860 81.745 6.865 ;
      RECT 82.115 3.890 83.965 12.180 ;
      RECT 82.690 2.095 83.390 3.650 ;
      RECT 87.160 1.620 89.775 1.860 ;
      RECT 87.160 1.860 87.560 3.890 ;
      RECT 87.160 3.890 89.725 4.130 ;
      RECT 88.450 2.095 89.150 3.650 ;
      RECT 92.920 2.675 93.320 3.890 ;
      RECT 92.920 3.890 95.485 4.130 ;
      RECT 92.975 2.530 93.265 2.675 ;
      RECT 93.585 1.620 96.350 1.860 ;
      RECT 94.210 2.095 94.910 3.650 ;
      RECT 98.440 0.420 98.900 0.865 ;
      RECT 98.440 3.000 98.900 3.300 ;
      RECT 101.615 1.620 104.175 1.860 ;
      RECT 101.615 1.860 101.905 6.440 ;
      RECT 102.275 3.890 104.125 12.180 ;
      RECT 102.850 2.095 103.550 3.650 ;
      RECT 107.320 1.620 109.935 1.860 ;
      RECT 107.320 1.860 107.720 3.890 ;
      RECT 107.320 3.890 109.885 4.130 ;
      RECT 108.610 2.095 109.310 3.650 ;
      RECT 113.080 2.675 113.480 3.890 ;
      RECT 113.080 3.890 115.645 4.130 ;
      RECT 113.135 2.530 113.425 2.675 ;
      RECT 113.745 1.620 116.510 1.860 ;
      RECT 114.370 2.095 115.070 3.650 ;
      RECT 118.600 0.420 119.060 0.865 ;
      RECT 118.600 3.000 119.060 3.300 ;
      RECT 121.775 1.605 124.335 1.860 ;
      RECT 122.380 9.660 124.340 9.960 ;
      RECT 122.380 11.880 124.340 12.180 ;
      RECT 122.435 3.890 124.945 4.145 ;
      RECT 122.435 4.145 124.285 9.660 ;
      RECT 123.010 2.095 123.710 3.650 ;
      RECT 127.535 1.605 130.095 1.860 ;
      RECT 128.140 9.660 130.100 9.960 ;
      RECT 128.140 11.880 130.100 12.180 ;
      RECT 128.195 3.890 130.705 4.145 ;
      RECT 128.195 4.145 130.045 9.660 ;
      RECT 128.770 2.095 129.470 3.650 ;
      RECT 133.240 2.675 133.640 3.890 ;
      RECT 133.240 3.890 135.805 4.130 ;
      RECT 133.295 2.530 133.585 2.675 ;
      RECT 133.905 1.620 136.465 1.860 ;
      RECT 134.530 2.095 135.230 3.650 ;
      RECT 136.175 1.860 136.465 7.700 ;
      RECT 139.055 1.620 141.615 1.860 ;
      RECT 139.055 1.860 139.345 8.540 ;
      RECT 139.715 3.890 141.565 4.130 ;
      RECT 140.290 2.095 140.990 3.650 ;
      RECT 144.760 2.675 145.160 3.890 ;
      RECT 144.760 3.890 147.325 4.130 ;
      RECT 144.815 2.530 145.105 2.675 ;
      RECT 145.425 1.620 147.985 1.860 ;
      RECT 146.050 2.095 146.750 3.650 ;
      RECT 147.695 1.860 147.985 5.605 ;
      RECT 150.575 1.620 153.135 1.860 ;
      RECT 150.575 1.860 150.865 5.180 ;
      RECT 151.235 3.890 153.085 4.130 ;
      RECT 151.810 2.095 152.510 3.650 ;
      RECT 156.280 2.675 156.680 3.890 ;
      RECT 156.280 3.890 158.845 4.130 ;
      RECT 156.335 2.530 156.625 2.675 ;
      RECT 156.945 1.620 159.710 1.860 ;
      RECT 157.570 2.095 158.270 3.650 ;
      RECT 161.800 0.420 163.760 0.865 ;
      RECT 161.800 3.170 163.760 3.470 ;
      RECT 166.415 1.620 168.975 1.860 ;
      RECT 166.415 1.860 166.705 6.865 ;
      RECT 167.075 3.890 168.925 4.130 ;
      RECT 167.650 2.095 168.350 3.650 ;
      RECT 172.175 1.620 174.735 1.860 ;
      RECT 172.175 1.860 172.465 6.440 ;
      RECT 172.835 3.890 174.685 4.130 ;
      RECT 173.410 2.095 174.110 3.650 ;
      RECT 177.880 1.620 180.495 1.860 ;
      RECT 177.880 1.860 178.280 3.890 ;
      RECT 177.880 3.890 180.445 4.130 ;
      RECT 179.170 2.095 179.870 3.650 ;
      RECT 183.695 1.605 186.255 1.860 ;
      RECT 184.355 3.890 186.205 12.180 ;
      RECT 184.930 2.095 185.630 3.650 ;
      RECT 189.400 1.620 192.015 1.860 ;
      RECT 189.400 1.860 189.800 3.890 ;
      RECT 189.400 3.890 191.965 4.130 ;
      RECT 190.690 2.095 191.390 3.650 ;
      RECT 195.160 2.675 195.560 3.890 ;
      RECT 195.160 3.890 197.725 4.130 ;
      RECT 195.215 2.530 195.505 2.675 ;
      RECT 195.825 1.620 198.590 1.860 ;
      RECT 196.450 2.095 197.150 3.650 ;
      RECT 200.680 0.420 201.140 0.865 ;
      RECT 200.680 3.000 201.140 3.300 ;
      RECT 203.855 1.605 206.415 1.860 ;
      RECT 204.515 3.890 206.365 12.180 ;
      RECT 205.090 2.095 205.790 3.650 ;
      RECT 209.560 1.620 212.175 1.860 ;
      RECT 209.560 1.860 209.960 3.890 ;
      RECT 209.560 3.890 212.125 4.130 ;
      RECT 210.850 2.095 211.550 3.650 ;
      RECT 215.320 2.675 215.720 3.890 ;
      RECT 215.320 3.890 217.885 4.130 ;
      RECT 215.375 2.530 215.665 2.675 ;
      RECT 215.985 1.620 218.750 1.860 ;
      RECT 216.610 2.095 217.310 3.650 ;
      RECT 220.840 0.420 221.300 0.865 ;
      RECT 220.840 3.000 221.300 3.300 ;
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
      RECT 29.135 4.155 29.425 5.605 ;
      RECT 34.595 2.095 39.860 3.650 ;
      RECT 36.610 1.595 37.310 1.885 ;
      RECT 36.815 1.115 37.105 1.595 ;
      RECT 42.865 1.565 43.685 1.855 ;
      RECT 43.235 2.095 54.385 3.650 ;
      RECT 43.330 3.865 44.030 4.155 ;
      RECT 43.330 5.945 44.030 6.235 ;
      RECT 43.535 4.155 43.825 5.945 ;
      RECT 48.625 1.565 49.445 1.855 ;
      RECT 49.090 3.865 49.790 4.155 ;
      RECT 49.295 4.155 49.585 6.865 ;
      RECT 54.755 2.095 65.905 3.650 ;
      RECT 56.770 4.685 57.470 4.975 ;
      RECT 56.975 4.480 57.265 4.685 ;
      RECT 56.975 4.975 57.265 5.180 ;
      RECT 59.855 5.210 60.145 5.710 ;
      RECT 60.610 3.865 61.310 4.155 ;
      RECT 60.815 4.155 61.105 4.765 ;
      RECT 66.275 2.095 73.040 3.650 ;
      RECT 68.290 1.595 68.990 1.885 ;
      RECT 68.495 1.115 68.785 1.595 ;
      RECT 75.695 6.470 75.985 6.970 ;
      RECT 76.355 2.095 78.205 3.650 ;
      RECT 76.450 3.865 77.150 4.155 ;
      RECT 76.655 4.155 76.945 6.865 ;
      RECT 77.615 3.650 77.905 4.765 ;
      RECT 81.455 6.470 81.745 6.970 ;
      RECT 82.115 2.095 87.505 3.650 ;
      RECT 87.875 2.095 93.265 3.650 ;
      RECT 93.635 2.095 98.900 3.650 ;
      RECT 93.730 3.865 94.430 4.155 ;
      RECT 93.730 4.685 94.430 4.975 ;
      RECT 93.935 4.155 94.225 4.685 ;
      RECT 95.650 1.595 96.350 1.885 ;
      RECT 95.855 1.115 96.145 1.595 ;
      RECT 101.410 5.945 102.110 6.235 ;
      RECT 101.615 5.740 101.905 5.945 ;
      RECT 101.615 6.235 101.905 6.440 ;
      RECT 102.275 2.095 107.665 3.650 ;
      RECT 108.035 2.095 113.425 3.650 ;
      RECT 113.795 2.095 119.060 3.650 ;
      RECT 113.890 3.865 114.590 4.155 ;
      RECT 114.095 4.155 114.385 5.605 ;
      RECT 115.810 1.595 116.510 1.885 ;
      RECT 116.015 1.115 116.305 1.595 ;
      RECT 122.065 1.565 122.885 1.855 ;
      RECT 122.435 2.095 133.585 3.650 ;
      RECT 122.530 3.865 123.230 4.155 ;
      RECT 122.530 5.945 123.230 6.235 ;
      RECT 122.735 4.155 123.025 5.945 ;
      RECT 123.835 3.895 124.655 4.185 ;
      RECT 127.825 1.565 128.645 1.855 ;
      RECT 128.290 3.865 128.990 4.155 ;
      RECT 128.495 4.155 128.785 6.865 ;
      RECT 129.595 3.895 130.415 4.185 ;
      RECT 133.955 2.095 145.105 3.650 ;
      RECT 135.970 7.205 136.670 7.495 ;
      RECT 136.175 7.000 136.465 7.205 ;
      RECT 136.175 7.495 136.465 7.700 ;
      RECT 138.850 8.045 139.550 8.335 ;
      RECT 139.055 7.840 139.345 8.045 ;
      RECT 139.055 8.335 139.345 8.540 ;
      RECT 139.810 3.865 140.510 4.155 ;
      RECT 140.015 4.155 140.305 8.965 ;
      RECT 145.475 2.095 156.625 3.650 ;
      RECT 147.695 5.210 147.985 5.710 ;
      RECT 150.370 4.685 151.070 4.975 ;
      RECT 150.575 4.480 150.865 4.685 ;
      RECT 150.575 4.975 150.865 5.180 ;
      RECT 151.330 3.865 152.030 4.155 ;
      RECT 151.535 4.155 151.825 4.765 ;
      RECT 156.995 2.095 163.760 3.650 ;
      RECT 159.010 1.595 159.710 1.885 ;
      RECT 159.215 1.115 159.505 1.595 ;
      RECT 166.415 6.470 166.705 6.970 ;
      RECT 167.075 2.095 168.925 3.650 ;
      RECT 167.170 3.865 167.870 4.155 ;
      RECT 167.375 4.155 167.665 6.865 ;
      RECT 168.335 3.650 168.625 8.965 ;
      RECT 171.970 5.945 172.670 6.235 ;
      RECT 172.175 5.740 172.465 5.945 ;
      RECT 172.175 6.235 172.465 6.440 ;
      RECT 172.835 2.095 178.225 3.650 ;
      RECT 172.930 3.865 173.630 4.155 ;
      RECT 172.930 5.945 173.630 6.235 ;
      RECT 173.135 4.155 173.425 5.945 ;
      RECT 178.595 2.095 180.445 3.650 ;
      RECT 179.855 3.650 180.145 4.765 ;
      RECT 183.985 1.565 184.805 1.855 ;
      RECT 184.355 2.095 189.745 3.650 ;
      RECT 190.115 2.095 195.505 3.650 ;
      RECT 190.210 3.865 190.910 4.155 ;
      RECT 190.210 7.205 190.910 7.495 ;
      RECT 190.415 4.155 190.705 7.205 ;
      RECT 195.875 2.095 201.140 3.650 ;
      RECT 197.890 1.595 198.590 1.885 ;
      RECT 198.095 1.115 198.385 1.595 ;
      RECT 204.145 1.565 204.965 1.855 ;
      RECT 204.515 2.095 209.905 3.650 ;
      RECT 210.275 2.095 215.665 3.650 ;
      RECT 210.370 3.865 211.070 4.155 ;
      RECT 210.370 8.045 211.070 8.335 ;
      RECT 210.575 4.155 210.865 8.045 ;
      RECT 216.035 2.095 221.300 3.650 ;
      RECT 218.050 1.595 218.750 1.885 ;
      RECT 218.255 1.115 218.545 1.595 ;
    LAYER Metal3 ;
      RECT 8.770 4.640 57.470 5.020 ;
      RECT 29.135 5.360 60.145 5.560 ;
      RECT 43.330 5.900 102.110 6.280 ;
      RECT 49.295 6.620 81.745 6.820 ;
      RECT 60.815 4.520 77.905 4.720 ;
      RECT 93.730 4.640 151.070 5.020 ;
      RECT 114.095 5.360 147.985 5.560 ;
      RECT 122.530 5.900 173.630 6.280 ;
      RECT 128.495 6.620 167.665 6.820 ;
      RECT 135.970 7.160 190.910 7.540 ;
      RECT 138.850 8.000 211.070 8.380 ;
      RECT 140.015 8.720 168.625 8.920 ;
      RECT 151.535 4.520 180.145 4.720 ;
  END
END cml_aoi22_x1

END LIBRARY
