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
        RECT 8.015 0.300 8.305 1.855 ;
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
        RECT 127.535 0.300 127.825 1.855 ;
    END
  END B1_P
  PIN B1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 141.935 0.300 142.225 1.855 ;
    END
  END B1_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 164.975 3.895 165.265 6.500 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 235.535 3.895 235.825 6.500 ;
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
      RECT 7.960 2.675 8.360 3.890 ;
      RECT 7.960 3.890 10.525 4.130 ;
      RECT 8.015 1.605 10.575 1.860 ;
      RECT 8.015 2.530 8.305 2.675 ;
      RECT 9.250 2.095 9.950 3.650 ;
      RECT 13.720 2.675 14.120 3.890 ;
      RECT 13.720 3.890 16.285 4.130 ;
      RECT 13.775 2.530 14.065 2.675 ;
      RECT 14.385 1.620 17.150 1.860 ;
      RECT 15.010 2.095 15.710 3.650 ;
      RECT 19.240 0.420 19.700 0.865 ;
      RECT 19.240 3.000 19.700 3.300 ;
      RECT 22.415 1.605 24.975 1.860 ;
      RECT 23.075 3.890 24.925 4.130 ;
      RECT 23.650 2.095 24.350 3.650 ;
      RECT 28.120 2.675 28.520 3.890 ;
      RECT 28.120 3.890 30.685 4.130 ;
      RECT 28.175 2.530 28.465 2.675 ;
      RECT 28.785 1.620 31.550 1.860 ;
      RECT 29.410 2.095 30.110 3.650 ;
      RECT 33.640 0.420 34.100 0.865 ;
      RECT 33.640 3.000 34.100 3.300 ;
      RECT 36.815 1.620 39.375 1.860 ;
      RECT 36.815 1.860 37.105 12.180 ;
      RECT 37.420 9.660 39.380 9.960 ;
      RECT 37.420 11.880 39.380 12.180 ;
      RECT 37.475 3.890 39.325 9.660 ;
      RECT 38.050 2.095 38.750 3.650 ;
      RECT 42.520 2.675 42.920 3.890 ;
      RECT 42.520 3.890 45.085 4.130 ;
      RECT 42.575 1.605 45.135 1.860 ;
      RECT 42.575 2.530 42.865 2.675 ;
      RECT 43.810 2.095 44.510 3.650 ;
      RECT 48.335 1.605 50.895 1.860 ;
      RECT 48.995 3.890 50.845 4.130 ;
      RECT 49.570 2.095 50.270 3.650 ;
      RECT 54.095 1.620 56.655 1.860 ;
      RECT 54.095 1.860 54.385 12.180 ;
      RECT 54.700 9.660 56.660 9.960 ;
      RECT 54.700 11.880 56.660 12.180 ;
      RECT 54.755 3.890 56.605 9.660 ;
      RECT 55.330 2.095 56.030 3.650 ;
      RECT 59.855 1.620 62.415 1.860 ;
      RECT 59.855 1.860 60.145 6.020 ;
      RECT 60.515 3.890 62.365 4.130 ;
      RECT 61.090 2.095 61.790 3.650 ;
      RECT 65.615 1.620 68.175 1.860 ;
      RECT 65.615 1.860 65.905 6.860 ;
      RECT 66.275 3.890 68.125 4.130 ;
      RECT 66.850 2.095 67.550 3.650 ;
      RECT 71.320 2.675 71.720 3.890 ;
      RECT 71.320 3.890 73.885 4.130 ;
      RECT 71.375 2.530 71.665 2.675 ;
      RECT 71.985 1.620 74.750 1.860 ;
      RECT 72.610 2.095 73.310 3.650 ;
      RECT 76.840 0.420 78.800 0.865 ;
      RECT 76.840 3.170 78.800 3.470 ;
      RECT 81.455 1.620 84.015 1.860 ;
      RECT 81.455 1.860 81.745 8.545 ;
      RECT 82.115 3.890 83.965 4.130 ;
      RECT 82.690 2.095 83.390 3.650 ;
      RECT 87.215 1.620 89.775 1.860 ;
      RECT 87.215 1.860 87.505 8.965 ;
      RECT 87.875 3.890 89.725 12.180 ;
      RECT 88.450 2.095 89.150 3.650 ;
      RECT 92.920 1.620 95.535 1.860 ;
      RECT 92.920 1.860 93.320 3.890 ;
      RECT 92.920 3.890 95.485 4.130 ;
      RECT 94.210 2.095 94.910 3.650 ;
      RECT 98.680 2.675 99.080 3.890 ;
      RECT 98.680 3.890 101.245 4.130 ;
      RECT 98.735 2.530 99.025 2.675 ;
      RECT 99.345 1.620 102.110 1.860 ;
      RECT 99.970 2.095 100.670 3.650 ;
      RECT 104.200 0.420 104.660 0.865 ;
      RECT 104.200 3.000 104.660 3.300 ;
      RECT 107.375 1.620 109.935 1.860 ;
      RECT 107.375 1.860 107.665 7.700 ;
      RECT 108.035 3.890 109.885 12.180 ;
      RECT 108.610 2.095 109.310 3.650 ;
      RECT 113.080 1.620 115.695 1.860 ;
      RECT 113.080 1.860 113.480 3.890 ;
      RECT 113.080 3.890 115.645 4.130 ;
      RECT 114.370 2.095 115.070 3.650 ;
      RECT 118.840 2.675 119.240 3.890 ;
      RECT 118.840 3.890 121.405 4.130 ;
      RECT 118.895 2.530 119.185 2.675 ;
      RECT 119.505 1.620 122.270 1.860 ;
      RECT 120.130 2.095 120.830 3.650 ;
      RECT 124.360 0.420 124.820 0.865 ;
      RECT 124.360 3.000 124.820 3.300 ;
      RECT 127.535 1.605 130.095 1.860 ;
      RECT 128.195 3.890 130.045 4.130 ;
      RECT 128.770 2.095 129.470 3.650 ;
      RECT 133.240 2.675 133.640 3.890 ;
      RECT 133.240 3.890 135.805 4.130 ;
      RECT 133.295 2.530 133.585 2.675 ;
      RECT 133.905 1.620 136.670 1.860 ;
      RECT 134.530 2.095 135.230 3.650 ;
      RECT 138.760 0.420 139.220 0.865 ;
      RECT 138.760 3.000 139.220 3.300 ;
      RECT 141.935 1.605 144.495 1.860 ;
      RECT 142.595 3.890 144.445 4.130 ;
      RECT 143.170 2.095 143.870 3.650 ;
      RECT 147.640 2.675 148.040 3.890 ;
      RECT 147.640 3.890 150.205 4.130 ;
      RECT 147.695 2.530 147.985 2.675 ;
      RECT 148.305 1.620 151.070 1.860 ;
      RECT 148.930 2.095 149.630 3.650 ;
      RECT 153.160 0.420 153.620 0.865 ;
      RECT 153.160 3.000 153.620 3.300 ;
      RECT 156.335 1.620 158.895 1.860 ;
      RECT 156.335 1.860 156.625 8.125 ;
      RECT 156.995 3.890 158.845 12.180 ;
      RECT 157.570 2.095 158.270 3.650 ;
      RECT 162.040 1.620 164.655 1.860 ;
      RECT 162.040 1.860 162.440 3.890 ;
      RECT 162.040 3.890 162.755 4.130 ;
      RECT 162.755 3.890 165.265 4.145 ;
      RECT 163.330 2.095 164.030 3.650 ;
      RECT 167.800 2.675 168.200 3.890 ;
      RECT 167.800 3.890 170.365 4.130 ;
      RECT 167.855 2.530 168.145 2.675 ;
      RECT 168.465 1.620 171.230 1.860 ;
      RECT 169.090 2.095 169.790 3.650 ;
      RECT 173.320 0.420 173.780 0.865 ;
      RECT 173.320 3.000 173.780 3.300 ;
      RECT 176.495 1.620 179.055 1.860 ;
      RECT 176.495 1.860 176.785 12.180 ;
      RECT 177.100 9.660 179.060 9.960 ;
      RECT 177.100 11.880 179.060 12.180 ;
      RECT 177.155 3.890 179.005 9.660 ;
      RECT 177.730 2.095 178.430 3.650 ;
      RECT 182.200 2.675 182.600 3.890 ;
      RECT 182.200 3.890 184.765 4.130 ;
      RECT 182.255 2.530 182.545 2.675 ;
      RECT 182.865 1.620 185.425 1.860 ;
      RECT 183.490 2.095 184.190 3.650 ;
      RECT 185.135 1.860 185.425 6.020 ;
      RECT 188.015 1.620 190.575 1.860 ;
      RECT 188.015 1.860 188.305 6.860 ;
      RECT 188.675 3.890 190.525 4.130 ;
      RECT 189.250 2.095 189.950 3.650 ;
      RECT 193.775 1.620 196.335 1.860 ;
      RECT 193.775 1.860 194.065 12.180 ;
      RECT 194.380 9.660 196.340 9.960 ;
      RECT 194.380 11.880 196.340 12.180 ;
      RECT 194.435 3.890 196.285 9.660 ;
      RECT 195.010 2.095 195.710 3.650 ;
      RECT 199.535 1.620 202.095 1.860 ;
      RECT 199.535 1.860 199.825 5.180 ;
      RECT 200.195 3.890 202.045 4.130 ;
      RECT 200.770 2.095 201.470 3.650 ;
      RECT 205.295 1.620 207.855 1.860 ;
      RECT 205.295 1.860 205.585 7.700 ;
      RECT 205.955 3.890 207.805 4.130 ;
      RECT 206.530 2.095 207.230 3.650 ;
      RECT 211.000 2.675 211.400 3.890 ;
      RECT 211.000 3.890 213.565 4.130 ;
      RECT 211.055 2.530 211.345 2.675 ;
      RECT 211.665 1.620 214.430 1.860 ;
      RECT 212.290 2.095 212.990 3.650 ;
      RECT 216.520 0.420 218.480 0.865 ;
      RECT 216.520 3.170 218.480 3.470 ;
      RECT 221.135 1.620 223.695 1.860 ;
      RECT 221.135 1.860 221.425 8.540 ;
      RECT 221.795 3.890 223.645 4.130 ;
      RECT 222.370 2.095 223.070 3.650 ;
      RECT 226.895 1.620 229.455 1.860 ;
      RECT 226.895 1.860 227.185 6.025 ;
      RECT 227.555 3.890 229.405 12.180 ;
      RECT 228.130 2.095 228.830 3.650 ;
      RECT 232.600 1.620 235.215 1.860 ;
      RECT 232.600 1.860 233.000 3.890 ;
      RECT 232.600 3.890 233.315 4.130 ;
      RECT 233.315 3.890 235.825 4.145 ;
      RECT 233.890 2.095 234.590 3.650 ;
      RECT 238.360 2.675 238.760 3.890 ;
      RECT 238.360 3.890 240.925 4.130 ;
      RECT 238.415 2.530 238.705 2.675 ;
      RECT 239.025 1.620 241.790 1.860 ;
      RECT 239.650 2.095 240.350 3.650 ;
      RECT 243.880 0.420 244.340 0.865 ;
      RECT 243.880 3.000 244.340 3.300 ;
    LAYER Metal2 ;
      RECT 2.915 2.095 8.305 3.650 ;
      RECT 8.305 1.565 9.125 1.855 ;
      RECT 8.675 2.095 14.065 3.650 ;
      RECT 8.770 3.865 9.470 4.155 ;
      RECT 8.770 4.685 9.470 4.975 ;
      RECT 8.975 4.155 9.265 4.685 ;
      RECT 14.435 2.095 19.700 3.650 ;
      RECT 14.530 3.865 15.230 4.155 ;
      RECT 14.530 5.525 15.230 5.815 ;
      RECT 14.735 4.155 15.025 5.525 ;
      RECT 16.450 1.595 17.150 1.885 ;
      RECT 16.655 1.115 16.945 1.595 ;
      RECT 22.705 1.565 23.525 1.855 ;
      RECT 23.075 2.095 28.465 3.650 ;
      RECT 23.170 3.865 23.870 4.155 ;
      RECT 23.170 4.685 23.870 4.975 ;
      RECT 23.375 4.155 23.665 4.685 ;
      RECT 28.835 2.095 34.100 3.650 ;
      RECT 28.930 3.865 29.630 4.155 ;
      RECT 28.930 6.365 29.630 6.655 ;
      RECT 29.135 4.155 29.425 6.365 ;
      RECT 30.850 1.595 31.550 1.885 ;
      RECT 31.055 1.115 31.345 1.595 ;
      RECT 37.475 2.095 42.865 3.650 ;
      RECT 37.570 3.865 38.270 4.155 ;
      RECT 37.570 7.205 38.270 7.495 ;
      RECT 37.775 4.155 38.065 7.205 ;
      RECT 42.865 1.565 43.685 1.855 ;
      RECT 43.235 2.095 50.845 3.650 ;
      RECT 44.495 3.650 44.785 8.125 ;
      RECT 48.625 1.565 49.445 1.855 ;
      RECT 49.090 3.865 49.790 4.155 ;
      RECT 49.295 4.155 49.585 8.545 ;
      RECT 54.755 2.095 56.605 3.650 ;
      RECT 54.850 3.865 55.550 4.155 ;
      RECT 55.055 4.155 55.345 8.965 ;
      RECT 56.015 3.650 56.305 8.545 ;
      RECT 59.650 5.525 60.350 5.815 ;
      RECT 59.855 5.320 60.145 5.525 ;
      RECT 59.855 5.815 60.145 6.020 ;
      RECT 60.515 2.095 71.665 3.650 ;
      RECT 60.610 3.865 61.310 4.155 ;
      RECT 60.815 4.155 61.105 8.125 ;
      RECT 65.410 6.365 66.110 6.655 ;
      RECT 65.615 6.160 65.905 6.365 ;
      RECT 65.615 6.655 65.905 6.860 ;
      RECT 66.370 3.865 67.070 4.155 ;
      RECT 66.575 4.155 66.865 5.605 ;
      RECT 72.035 2.095 78.800 3.650 ;
      RECT 74.050 1.595 74.750 1.885 ;
      RECT 74.255 1.115 74.545 1.595 ;
      RECT 81.455 8.150 81.745 8.650 ;
      RECT 82.115 2.095 83.965 3.650 ;
      RECT 82.210 3.865 82.910 4.155 ;
      RECT 82.415 4.155 82.705 8.545 ;
      RECT 83.375 3.650 83.665 5.605 ;
      RECT 87.215 8.570 87.505 9.070 ;
      RECT 87.875 2.095 93.265 3.650 ;
      RECT 93.635 2.095 99.025 3.650 ;
      RECT 93.730 3.865 94.430 4.155 ;
      RECT 93.730 5.525 94.430 5.815 ;
      RECT 93.935 4.155 94.225 5.525 ;
      RECT 99.395 2.095 104.660 3.650 ;
      RECT 101.410 1.595 102.110 1.885 ;
      RECT 101.615 1.115 101.905 1.595 ;
      RECT 107.170 7.205 107.870 7.495 ;
      RECT 107.375 7.000 107.665 7.205 ;
      RECT 107.375 7.495 107.665 7.700 ;
      RECT 108.035 2.095 113.425 3.650 ;
      RECT 113.795 2.095 119.185 3.650 ;
      RECT 113.890 3.865 114.590 4.155 ;
      RECT 113.890 6.365 114.590 6.655 ;
      RECT 114.095 4.155 114.385 6.365 ;
      RECT 119.555 2.095 124.820 3.650 ;
      RECT 121.570 1.595 122.270 1.885 ;
      RECT 121.775 1.115 122.065 1.595 ;
      RECT 127.825 1.565 128.645 1.855 ;
      RECT 128.195 2.095 133.585 3.650 ;
      RECT 128.290 3.865 128.990 4.155 ;
      RECT 128.290 4.685 128.990 4.975 ;
      RECT 128.495 4.155 128.785 4.685 ;
      RECT 133.955 2.095 139.220 3.650 ;
      RECT 134.050 3.865 134.750 4.155 ;
      RECT 134.050 7.205 134.750 7.495 ;
      RECT 134.255 4.155 134.545 7.205 ;
      RECT 135.970 1.595 136.670 1.885 ;
      RECT 136.175 1.115 136.465 1.595 ;
      RECT 142.225 1.565 143.045 1.855 ;
      RECT 142.595 2.095 147.985 3.650 ;
      RECT 142.690 3.865 143.390 4.155 ;
      RECT 142.690 4.685 143.390 4.975 ;
      RECT 142.895 4.155 143.185 4.685 ;
      RECT 148.355 2.095 153.620 3.650 ;
      RECT 148.450 3.865 149.150 4.155 ;
      RECT 148.450 4.685 149.150 4.975 ;
      RECT 148.655 4.155 148.945 4.685 ;
      RECT 150.370 1.595 151.070 1.885 ;
      RECT 150.575 1.115 150.865 1.595 ;
      RECT 156.335 7.730 156.625 8.230 ;
      RECT 156.995 2.095 162.385 3.650 ;
      RECT 162.755 2.095 168.145 3.650 ;
      RECT 164.155 3.895 164.975 4.185 ;
      RECT 168.515 2.095 173.780 3.650 ;
      RECT 170.530 1.595 171.230 1.885 ;
      RECT 170.735 1.115 171.025 1.595 ;
      RECT 177.155 2.095 182.545 3.650 ;
      RECT 177.250 3.865 177.950 4.155 ;
      RECT 177.455 4.155 177.745 8.125 ;
      RECT 182.915 2.095 190.525 3.650 ;
      RECT 183.010 3.865 183.710 4.155 ;
      RECT 183.010 8.045 183.710 8.335 ;
      RECT 183.215 4.155 183.505 8.045 ;
      RECT 184.175 3.650 184.465 8.965 ;
      RECT 184.930 5.525 185.630 5.815 ;
      RECT 185.135 5.320 185.425 5.525 ;
      RECT 185.135 5.815 185.425 6.020 ;
      RECT 187.810 6.365 188.510 6.655 ;
      RECT 188.015 6.160 188.305 6.365 ;
      RECT 188.015 6.655 188.305 6.860 ;
      RECT 188.770 3.865 189.470 4.155 ;
      RECT 188.975 4.155 189.265 5.605 ;
      RECT 194.435 2.095 196.285 3.650 ;
      RECT 194.530 3.865 195.230 4.155 ;
      RECT 194.735 4.155 195.025 6.025 ;
      RECT 195.695 3.650 195.985 5.605 ;
      RECT 199.330 4.685 200.030 4.975 ;
      RECT 199.535 4.480 199.825 4.685 ;
      RECT 199.535 4.975 199.825 5.180 ;
      RECT 200.195 2.095 211.345 3.650 ;
      RECT 200.290 3.865 200.990 4.155 ;
      RECT 200.495 4.155 200.785 8.965 ;
      RECT 205.090 7.205 205.790 7.495 ;
      RECT 205.295 7.000 205.585 7.205 ;
      RECT 205.295 7.495 205.585 7.700 ;
      RECT 206.050 3.865 206.750 4.155 ;
      RECT 206.255 4.155 206.545 4.765 ;
      RECT 211.715 2.095 218.480 3.650 ;
      RECT 213.730 1.595 214.430 1.885 ;
      RECT 213.935 1.115 214.225 1.595 ;
      RECT 220.930 8.045 221.630 8.335 ;
      RECT 221.135 7.840 221.425 8.045 ;
      RECT 221.135 8.335 221.425 8.540 ;
      RECT 221.795 2.095 223.645 3.650 ;
      RECT 221.890 3.865 222.590 4.155 ;
      RECT 221.890 8.045 222.590 8.335 ;
      RECT 222.095 4.155 222.385 8.045 ;
      RECT 223.055 3.650 223.345 4.765 ;
      RECT 226.895 5.630 227.185 6.130 ;
      RECT 227.555 2.095 232.945 3.650 ;
      RECT 233.315 2.095 238.705 3.650 ;
      RECT 234.715 3.895 235.535 4.185 ;
      RECT 239.075 2.095 244.340 3.650 ;
      RECT 241.090 1.595 241.790 1.885 ;
      RECT 241.295 1.115 241.585 1.595 ;
    LAYER Metal3 ;
      RECT 8.770 4.640 143.390 5.020 ;
      RECT 14.530 5.480 60.350 5.860 ;
      RECT 28.930 6.320 66.110 6.700 ;
      RECT 37.570 7.160 107.870 7.540 ;
      RECT 44.495 7.880 61.105 8.080 ;
      RECT 49.295 8.300 82.705 8.500 ;
      RECT 55.055 8.720 87.505 8.920 ;
      RECT 66.575 5.360 83.665 5.560 ;
      RECT 93.730 5.480 185.630 5.860 ;
      RECT 113.890 6.320 188.510 6.700 ;
      RECT 134.050 7.160 205.790 7.540 ;
      RECT 148.450 4.640 200.030 5.020 ;
      RECT 156.335 7.880 177.745 8.080 ;
      RECT 183.010 8.000 222.590 8.380 ;
      RECT 184.175 8.720 200.785 8.920 ;
      RECT 188.975 5.360 195.985 5.560 ;
      RECT 194.735 5.780 227.185 5.980 ;
      RECT 206.255 4.520 223.345 4.720 ;
  END
END ecl_aoi21_x1

END LIBRARY
