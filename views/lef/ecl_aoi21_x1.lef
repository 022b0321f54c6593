# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ecl_aoi21_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ecl_aoi21_x1 0 0 ;
  SIZE 244.800 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN A1_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 42.575 0.300 42.865 1.885 ;
    END
  END A1_P
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 48.335 0.300 48.625 1.885 ;
    END
  END A1_N
  PIN A2_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.015 0.300 8.305 1.885 ;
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
        RECT 127.535 0.300 127.825 1.885 ;
    END
  END B1_P
  PIN B1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 141.935 0.300 142.225 1.885 ;
    END
  END B1_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 215.375 3.865 215.665 6.500 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 235.535 3.865 235.825 6.500 ;
    END
  END Z_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 244.800 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 244.800 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 244.800 0.420 ;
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
      RECT 65.615 1.860 65.905 5.605 ;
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
      RECT 81.455 1.860 81.745 6.865 ;
      RECT 82.115 3.890 82.415 4.130 ;
      RECT 82.415 3.865 82.705 4.155 ;
      RECT 82.690 2.095 83.390 3.650 ;
      RECT 82.705 3.890 83.965 4.130 ;
      RECT 87.215 1.620 89.775 1.860 ;
      RECT 87.215 1.860 87.505 7.285 ;
      RECT 87.875 3.890 89.725 12.180 ;
      RECT 88.450 2.095 89.150 3.650 ;
      RECT 92.920 1.620 95.535 1.860 ;
      RECT 92.920 1.860 93.320 3.890 ;
      RECT 92.920 3.890 93.935 4.130 ;
      RECT 93.935 3.865 94.225 4.155 ;
      RECT 94.210 2.095 94.910 3.650 ;
      RECT 94.225 3.890 95.485 4.130 ;
      RECT 98.680 2.880 99.080 4.130 ;
      RECT 98.735 2.735 99.025 2.880 ;
      RECT 99.080 3.890 101.245 4.130 ;
      RECT 99.345 1.620 101.615 1.860 ;
      RECT 99.970 2.095 100.670 3.650 ;
      RECT 101.615 1.595 101.905 1.885 ;
      RECT 104.200 0.420 104.660 0.865 ;
      RECT 104.200 3.000 104.660 3.300 ;
      RECT 107.375 1.620 109.935 1.860 ;
      RECT 107.375 1.860 107.665 6.025 ;
      RECT 108.035 3.890 109.885 12.180 ;
      RECT 108.610 2.095 109.310 3.650 ;
      RECT 113.080 1.620 115.695 1.860 ;
      RECT 113.080 1.860 113.480 3.890 ;
      RECT 113.080 3.890 114.095 4.130 ;
      RECT 114.095 3.865 114.385 4.155 ;
      RECT 114.370 2.095 115.070 3.650 ;
      RECT 114.385 3.890 115.645 4.130 ;
      RECT 118.840 2.880 119.240 4.130 ;
      RECT 118.895 2.735 119.185 2.880 ;
      RECT 119.240 3.890 121.405 4.130 ;
      RECT 119.505 1.620 121.775 1.860 ;
      RECT 120.130 2.095 120.830 3.650 ;
      RECT 121.775 1.595 122.065 1.885 ;
      RECT 124.360 0.420 124.820 0.865 ;
      RECT 124.360 3.000 124.820 3.300 ;
      RECT 127.535 1.595 127.825 1.885 ;
      RECT 127.825 1.620 130.095 1.860 ;
      RECT 128.195 3.890 128.495 4.130 ;
      RECT 128.495 3.865 128.785 4.155 ;
      RECT 128.770 2.095 129.470 3.650 ;
      RECT 128.785 3.890 130.045 4.130 ;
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
      RECT 141.935 1.595 142.225 1.885 ;
      RECT 142.225 1.620 144.495 1.860 ;
      RECT 142.595 3.890 142.895 4.130 ;
      RECT 142.895 3.865 143.185 4.155 ;
      RECT 143.170 2.095 143.870 3.650 ;
      RECT 143.185 3.890 144.445 4.130 ;
      RECT 147.640 2.880 148.040 3.890 ;
      RECT 147.640 3.890 148.655 4.130 ;
      RECT 147.695 2.735 147.985 2.880 ;
      RECT 148.305 1.620 150.575 1.860 ;
      RECT 148.655 3.865 148.945 4.155 ;
      RECT 148.930 2.095 149.630 3.650 ;
      RECT 148.945 3.890 150.205 4.130 ;
      RECT 150.575 1.595 150.865 1.885 ;
      RECT 153.160 0.420 153.620 0.865 ;
      RECT 153.160 3.000 153.620 3.300 ;
      RECT 156.335 1.620 158.895 1.860 ;
      RECT 156.335 1.860 156.625 12.180 ;
      RECT 156.940 9.660 158.900 9.960 ;
      RECT 156.940 11.880 158.900 12.180 ;
      RECT 156.995 3.890 158.845 9.660 ;
      RECT 157.295 3.865 157.585 3.890 ;
      RECT 157.570 2.095 158.270 3.650 ;
      RECT 162.040 2.880 162.440 3.890 ;
      RECT 162.040 3.890 163.055 4.130 ;
      RECT 162.095 2.735 162.385 2.880 ;
      RECT 162.705 1.620 165.265 1.860 ;
      RECT 163.055 3.865 163.345 4.155 ;
      RECT 163.330 2.095 164.030 3.650 ;
      RECT 163.345 3.890 164.605 4.130 ;
      RECT 164.975 1.860 165.265 5.185 ;
      RECT 167.855 1.620 170.415 1.860 ;
      RECT 167.855 1.860 168.145 5.605 ;
      RECT 168.515 3.890 168.815 4.130 ;
      RECT 168.815 3.865 169.105 4.155 ;
      RECT 169.090 2.095 169.790 3.650 ;
      RECT 169.105 3.890 170.365 4.130 ;
      RECT 173.615 1.620 176.175 1.860 ;
      RECT 173.615 1.860 173.905 12.180 ;
      RECT 174.220 9.660 176.180 9.960 ;
      RECT 174.220 11.880 176.180 12.180 ;
      RECT 174.275 3.890 176.125 9.660 ;
      RECT 174.575 3.865 174.865 3.890 ;
      RECT 174.850 2.095 175.550 3.650 ;
      RECT 179.375 1.620 181.935 1.860 ;
      RECT 179.375 1.860 179.665 4.765 ;
      RECT 180.035 3.890 180.335 4.130 ;
      RECT 180.335 3.865 180.625 4.155 ;
      RECT 180.610 2.095 181.310 3.650 ;
      RECT 180.625 3.890 181.885 4.130 ;
      RECT 185.135 1.620 187.695 1.860 ;
      RECT 185.135 1.860 185.425 6.025 ;
      RECT 185.795 3.890 186.095 4.130 ;
      RECT 186.095 3.865 186.385 4.155 ;
      RECT 186.370 2.095 187.070 3.650 ;
      RECT 186.385 3.890 187.645 4.130 ;
      RECT 190.840 2.880 191.240 4.130 ;
      RECT 190.895 2.735 191.185 2.880 ;
      RECT 191.240 3.890 193.405 4.130 ;
      RECT 191.505 1.620 193.775 1.860 ;
      RECT 192.130 2.095 192.830 3.650 ;
      RECT 193.775 1.595 194.065 1.885 ;
      RECT 196.360 0.420 198.320 0.865 ;
      RECT 196.360 3.170 198.320 3.470 ;
      RECT 200.975 1.620 203.535 1.860 ;
      RECT 200.975 1.860 201.265 6.865 ;
      RECT 201.635 3.890 201.935 4.130 ;
      RECT 201.935 3.865 202.225 4.155 ;
      RECT 202.210 2.095 202.910 3.650 ;
      RECT 202.225 3.890 203.485 4.130 ;
      RECT 206.735 1.620 209.295 1.860 ;
      RECT 206.735 1.860 207.025 6.445 ;
      RECT 207.395 3.890 209.245 12.180 ;
      RECT 207.970 2.095 208.670 3.650 ;
      RECT 212.440 1.620 215.055 1.860 ;
      RECT 212.440 1.860 212.840 3.890 ;
      RECT 212.440 3.890 215.375 4.130 ;
      RECT 213.730 2.095 214.430 3.650 ;
      RECT 215.375 3.865 215.665 4.155 ;
      RECT 218.200 2.880 218.600 4.130 ;
      RECT 218.255 2.735 218.545 2.880 ;
      RECT 218.600 3.890 220.765 4.130 ;
      RECT 218.865 1.620 221.135 1.860 ;
      RECT 219.490 2.095 220.190 3.650 ;
      RECT 221.135 1.595 221.425 1.885 ;
      RECT 223.720 0.420 224.180 0.865 ;
      RECT 223.720 3.000 224.180 3.300 ;
      RECT 226.895 1.620 229.455 1.860 ;
      RECT 226.895 1.860 227.185 5.605 ;
      RECT 227.555 3.890 229.405 12.180 ;
      RECT 228.130 2.095 228.830 3.650 ;
      RECT 232.600 1.620 235.215 1.860 ;
      RECT 232.600 1.860 233.000 3.890 ;
      RECT 232.600 3.890 235.535 4.130 ;
      RECT 233.890 2.095 234.590 3.650 ;
      RECT 235.535 3.865 235.825 4.155 ;
      RECT 238.360 2.880 238.760 4.130 ;
      RECT 238.415 2.735 238.705 2.880 ;
      RECT 238.760 3.890 240.925 4.130 ;
      RECT 239.025 1.620 241.295 1.860 ;
      RECT 239.650 2.095 240.350 3.650 ;
      RECT 241.295 1.595 241.585 1.885 ;
      RECT 243.880 0.420 244.340 0.865 ;
      RECT 243.880 3.000 244.340 3.300 ;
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
      RECT 29.135 3.865 29.425 5.605 ;
      RECT 31.055 1.115 31.345 1.885 ;
      RECT 37.475 2.095 42.865 3.650 ;
      RECT 37.775 3.865 38.065 6.025 ;
      RECT 43.235 2.095 50.845 3.650 ;
      RECT 44.495 3.650 44.785 6.445 ;
      RECT 49.295 3.865 49.585 6.865 ;
      RECT 54.755 2.095 56.605 3.650 ;
      RECT 55.055 3.865 55.345 7.285 ;
      RECT 56.015 3.650 56.305 6.865 ;
      RECT 59.855 4.790 60.145 5.290 ;
      RECT 60.515 2.095 71.665 3.650 ;
      RECT 60.815 3.865 61.105 6.445 ;
      RECT 65.615 5.210 65.905 5.710 ;
      RECT 66.575 3.865 66.865 5.185 ;
      RECT 72.035 2.095 78.800 3.650 ;
      RECT 74.255 1.115 74.545 1.885 ;
      RECT 81.455 6.470 81.745 6.970 ;
      RECT 82.115 2.095 83.965 3.650 ;
      RECT 82.415 3.865 82.705 6.865 ;
      RECT 83.375 3.650 83.665 5.185 ;
      RECT 87.215 6.890 87.505 7.390 ;
      RECT 87.875 2.095 93.265 3.650 ;
      RECT 93.635 2.095 99.025 3.650 ;
      RECT 93.935 3.865 94.225 5.185 ;
      RECT 99.395 2.095 104.660 3.650 ;
      RECT 101.615 1.115 101.905 1.885 ;
      RECT 107.375 5.630 107.665 6.130 ;
      RECT 108.035 2.095 113.425 3.650 ;
      RECT 113.795 2.095 119.185 3.650 ;
      RECT 114.095 3.865 114.385 5.605 ;
      RECT 119.555 2.095 124.820 3.650 ;
      RECT 121.775 1.115 122.065 1.885 ;
      RECT 128.195 2.095 133.585 3.650 ;
      RECT 128.495 3.865 128.785 4.765 ;
      RECT 133.955 2.095 139.220 3.650 ;
      RECT 134.255 3.865 134.545 6.025 ;
      RECT 136.175 1.115 136.465 1.885 ;
      RECT 142.595 2.095 147.985 3.650 ;
      RECT 142.895 3.865 143.185 4.765 ;
      RECT 148.355 2.095 153.620 3.650 ;
      RECT 148.655 3.865 148.945 4.765 ;
      RECT 150.575 1.115 150.865 1.885 ;
      RECT 156.995 2.095 162.385 3.650 ;
      RECT 157.295 3.865 157.585 6.445 ;
      RECT 162.755 2.095 170.365 3.650 ;
      RECT 163.055 3.865 163.345 6.865 ;
      RECT 164.015 3.650 164.305 7.285 ;
      RECT 164.975 4.790 165.265 5.290 ;
      RECT 167.855 5.210 168.145 5.710 ;
      RECT 168.815 3.865 169.105 5.185 ;
      RECT 174.275 2.095 176.125 3.650 ;
      RECT 174.575 3.865 174.865 5.605 ;
      RECT 175.535 3.650 175.825 5.185 ;
      RECT 179.375 4.370 179.665 4.870 ;
      RECT 180.035 2.095 191.185 3.650 ;
      RECT 180.335 3.865 180.625 7.285 ;
      RECT 185.135 5.630 185.425 6.130 ;
      RECT 186.095 3.865 186.385 4.765 ;
      RECT 191.555 2.095 198.320 3.650 ;
      RECT 193.775 1.115 194.065 1.885 ;
      RECT 200.975 6.470 201.265 6.970 ;
      RECT 201.635 2.095 203.485 3.650 ;
      RECT 201.935 3.865 202.225 6.865 ;
      RECT 202.895 3.650 203.185 4.765 ;
      RECT 206.735 6.050 207.025 6.550 ;
      RECT 207.395 2.095 212.785 3.650 ;
      RECT 213.155 2.095 218.545 3.650 ;
      RECT 218.915 2.095 224.180 3.650 ;
      RECT 221.135 1.115 221.425 1.885 ;
      RECT 226.895 5.210 227.185 5.710 ;
      RECT 227.555 2.095 232.945 3.650 ;
      RECT 233.315 2.095 238.705 3.650 ;
      RECT 239.075 2.095 244.340 3.650 ;
      RECT 241.295 1.115 241.585 1.885 ;
    LAYER Metal3 ;
      RECT 8.975 4.520 143.185 4.720 ;
      RECT 14.735 4.940 60.145 5.140 ;
      RECT 29.135 5.360 65.905 5.560 ;
      RECT 37.775 5.780 107.665 5.980 ;
      RECT 44.495 6.200 61.105 6.400 ;
      RECT 49.295 6.620 82.705 6.820 ;
      RECT 55.055 7.040 87.505 7.240 ;
      RECT 66.575 4.940 83.665 5.140 ;
      RECT 93.935 4.940 165.265 5.140 ;
      RECT 114.095 5.360 168.145 5.560 ;
      RECT 134.255 5.780 185.425 5.980 ;
      RECT 148.655 4.520 179.665 4.720 ;
      RECT 157.295 6.200 207.025 6.400 ;
      RECT 163.055 6.620 202.225 6.820 ;
      RECT 164.015 7.040 180.625 7.240 ;
      RECT 168.815 4.940 175.825 5.140 ;
      RECT 174.575 5.360 227.185 5.560 ;
      RECT 186.095 4.520 203.185 4.720 ;
  END
END ecl_aoi21_x1

END LIBRARY
