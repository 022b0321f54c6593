# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_nor6_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_nor6_x1 0 0 ;
  SIZE 354.720 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 88.655 0.300 88.945 1.885 ;
    END
  END A_P
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 82.895 0.300 83.185 1.885 ;
    END
  END A_N
  PIN B_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.255 0.300 2.545 1.885 ;
    END
  END B_P
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.415 0.300 22.705 1.885 ;
    END
  END B_N
  PIN C_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 42.575 0.300 42.865 1.885 ;
    END
  END C_P
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 62.735 0.300 63.025 1.885 ;
    END
  END C_N
  PIN D_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 225.455 0.300 225.745 1.885 ;
    END
  END D_P
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 219.695 0.300 219.985 1.885 ;
    END
  END D_N
  PIN E_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 139.055 0.300 139.345 1.885 ;
    END
  END E_P
  PIN E_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 159.215 0.300 159.505 1.885 ;
    END
  END E_N
  PIN F_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 179.375 0.300 179.665 1.885 ;
    END
  END F_P
  PIN F_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 199.535 0.300 199.825 1.885 ;
    END
  END F_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 319.055 3.865 319.345 6.500 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 324.815 3.865 325.105 6.500 ;
    END
  END Z_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 354.720 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 354.720 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 354.720 0.420 ;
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
      RECT 97.295 1.860 97.585 5.185 ;
      RECT 100.175 1.620 102.735 1.860 ;
      RECT 100.175 1.860 100.465 4.765 ;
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
      RECT 133.240 1.620 135.855 1.860 ;
      RECT 133.240 1.860 133.640 3.890 ;
      RECT 133.240 3.890 134.255 4.130 ;
      RECT 134.255 3.865 134.545 4.155 ;
      RECT 134.530 2.095 135.230 3.650 ;
      RECT 134.545 3.890 135.805 4.130 ;
      RECT 139.055 1.595 139.345 1.885 ;
      RECT 139.345 1.620 141.615 1.860 ;
      RECT 139.715 3.890 141.565 12.180 ;
      RECT 140.290 2.095 140.990 3.650 ;
      RECT 144.760 1.620 147.375 1.860 ;
      RECT 144.760 1.860 145.160 3.890 ;
      RECT 144.760 3.890 145.775 4.130 ;
      RECT 145.775 3.865 146.065 4.155 ;
      RECT 146.050 2.095 146.750 3.650 ;
      RECT 146.065 3.890 147.325 4.130 ;
      RECT 150.520 2.880 150.920 4.130 ;
      RECT 150.575 2.735 150.865 2.880 ;
      RECT 150.920 3.890 153.085 4.130 ;
      RECT 151.185 1.620 153.455 1.860 ;
      RECT 151.810 2.095 152.510 3.650 ;
      RECT 153.455 1.595 153.745 1.885 ;
      RECT 156.040 0.420 156.500 0.865 ;
      RECT 156.040 3.000 156.500 3.300 ;
      RECT 159.215 1.595 159.505 1.885 ;
      RECT 159.505 1.620 161.775 1.860 ;
      RECT 159.875 3.890 161.725 12.180 ;
      RECT 160.450 2.095 161.150 3.650 ;
      RECT 164.920 1.620 167.535 1.860 ;
      RECT 164.920 1.860 165.320 3.890 ;
      RECT 164.920 3.890 165.935 4.130 ;
      RECT 165.935 3.865 166.225 4.155 ;
      RECT 166.210 2.095 166.910 3.650 ;
      RECT 166.225 3.890 167.485 4.130 ;
      RECT 170.680 2.880 171.080 4.130 ;
      RECT 170.735 2.735 171.025 2.880 ;
      RECT 171.080 3.890 173.245 4.130 ;
      RECT 171.345 1.620 173.615 1.860 ;
      RECT 171.970 2.095 172.670 3.650 ;
      RECT 173.615 1.595 173.905 1.885 ;
      RECT 176.200 0.420 176.660 0.865 ;
      RECT 176.200 3.000 176.660 3.300 ;
      RECT 179.375 1.595 179.665 1.885 ;
      RECT 179.665 1.620 181.935 1.860 ;
      RECT 180.035 3.890 181.885 12.180 ;
      RECT 180.610 2.095 181.310 3.650 ;
      RECT 185.080 1.620 187.695 1.860 ;
      RECT 185.080 1.860 185.480 3.890 ;
      RECT 185.080 3.890 187.645 4.130 ;
      RECT 186.370 2.095 187.070 3.650 ;
      RECT 190.840 2.880 191.240 3.890 ;
      RECT 190.840 3.890 191.855 4.130 ;
      RECT 190.895 2.735 191.185 2.880 ;
      RECT 191.505 1.620 193.775 1.860 ;
      RECT 191.855 3.865 192.145 4.155 ;
      RECT 192.130 2.095 192.830 3.650 ;
      RECT 192.145 3.890 193.405 4.130 ;
      RECT 193.775 1.595 194.065 1.885 ;
      RECT 196.360 0.420 196.820 0.865 ;
      RECT 196.360 3.000 196.820 3.300 ;
      RECT 199.535 1.595 199.825 1.885 ;
      RECT 199.825 1.620 202.095 1.860 ;
      RECT 200.195 3.890 202.045 12.180 ;
      RECT 200.770 2.095 201.470 3.650 ;
      RECT 205.240 1.620 207.855 1.860 ;
      RECT 205.240 1.860 205.640 3.890 ;
      RECT 205.240 3.890 207.805 4.130 ;
      RECT 206.530 2.095 207.230 3.650 ;
      RECT 211.000 2.880 211.400 3.890 ;
      RECT 211.000 3.890 212.015 4.130 ;
      RECT 211.055 2.735 211.345 2.880 ;
      RECT 211.665 1.620 213.935 1.860 ;
      RECT 212.015 3.865 212.305 4.155 ;
      RECT 212.290 2.095 212.990 3.650 ;
      RECT 212.305 3.890 213.565 4.130 ;
      RECT 213.935 1.595 214.225 1.885 ;
      RECT 216.520 0.420 216.980 0.865 ;
      RECT 216.520 3.000 216.980 3.300 ;
      RECT 219.695 1.595 219.985 1.885 ;
      RECT 219.985 1.620 222.255 1.860 ;
      RECT 220.300 9.660 222.260 9.960 ;
      RECT 220.300 11.880 222.260 12.180 ;
      RECT 220.355 3.890 222.205 9.660 ;
      RECT 220.655 3.865 220.945 3.890 ;
      RECT 220.930 2.095 221.630 3.650 ;
      RECT 225.455 1.595 225.745 1.885 ;
      RECT 225.745 1.620 228.015 1.860 ;
      RECT 226.060 9.660 228.020 9.960 ;
      RECT 226.060 11.880 228.020 12.180 ;
      RECT 226.115 3.890 227.965 9.660 ;
      RECT 226.415 3.865 226.705 3.890 ;
      RECT 226.690 2.095 227.390 3.650 ;
      RECT 231.160 2.880 231.560 4.130 ;
      RECT 231.215 2.735 231.505 2.880 ;
      RECT 231.560 3.890 233.725 4.130 ;
      RECT 231.825 1.620 234.385 1.860 ;
      RECT 232.450 2.095 233.150 3.650 ;
      RECT 234.095 1.860 234.385 5.185 ;
      RECT 236.975 1.620 239.535 1.860 ;
      RECT 236.975 1.860 237.265 4.765 ;
      RECT 237.635 3.890 237.935 4.130 ;
      RECT 237.935 3.865 238.225 4.155 ;
      RECT 238.210 2.095 238.910 3.650 ;
      RECT 238.225 3.890 239.485 4.130 ;
      RECT 242.680 2.880 243.080 4.130 ;
      RECT 242.735 2.735 243.025 2.880 ;
      RECT 243.080 3.890 245.245 4.130 ;
      RECT 243.345 1.620 245.905 1.860 ;
      RECT 243.970 2.095 244.670 3.650 ;
      RECT 245.615 1.860 245.905 6.025 ;
      RECT 248.495 1.620 251.055 1.860 ;
      RECT 248.495 1.860 248.785 5.605 ;
      RECT 249.155 3.890 249.455 4.130 ;
      RECT 249.455 3.865 249.745 4.155 ;
      RECT 249.730 2.095 250.430 3.650 ;
      RECT 249.745 3.890 251.005 4.130 ;
      RECT 254.200 2.880 254.600 4.130 ;
      RECT 254.255 2.735 254.545 2.880 ;
      RECT 254.600 3.890 256.765 4.130 ;
      RECT 254.865 1.620 257.135 1.860 ;
      RECT 255.490 2.095 256.190 3.650 ;
      RECT 257.135 1.595 257.425 1.885 ;
      RECT 259.720 0.420 261.680 0.865 ;
      RECT 259.720 3.170 261.680 3.470 ;
      RECT 264.335 1.620 266.895 1.860 ;
      RECT 264.335 1.860 264.625 7.705 ;
      RECT 264.995 3.890 265.295 4.130 ;
      RECT 265.295 3.865 265.585 4.155 ;
      RECT 265.570 2.095 266.270 3.650 ;
      RECT 265.585 3.890 266.845 4.130 ;
      RECT 270.040 1.620 272.655 1.860 ;
      RECT 270.040 1.860 270.440 3.890 ;
      RECT 270.040 3.890 271.055 4.130 ;
      RECT 271.055 3.865 271.345 4.155 ;
      RECT 271.330 2.095 272.030 3.650 ;
      RECT 271.345 3.890 272.605 4.130 ;
      RECT 275.855 1.620 278.415 1.860 ;
      RECT 275.855 1.860 276.145 7.285 ;
      RECT 276.515 3.890 278.365 12.180 ;
      RECT 277.090 2.095 277.790 3.650 ;
      RECT 281.560 1.620 284.175 1.860 ;
      RECT 281.560 1.860 281.960 3.890 ;
      RECT 281.560 3.890 282.575 4.130 ;
      RECT 282.575 3.865 282.865 4.155 ;
      RECT 282.850 2.095 283.550 3.650 ;
      RECT 282.865 3.890 284.125 4.130 ;
      RECT 287.320 2.880 287.720 4.130 ;
      RECT 287.375 2.735 287.665 2.880 ;
      RECT 287.720 3.890 289.885 4.130 ;
      RECT 287.985 1.620 290.255 1.860 ;
      RECT 288.610 2.095 289.310 3.650 ;
      RECT 290.255 1.595 290.545 1.885 ;
      RECT 292.840 0.420 293.300 0.865 ;
      RECT 292.840 3.000 293.300 3.300 ;
      RECT 296.015 1.620 298.575 1.860 ;
      RECT 296.015 1.860 296.305 7.705 ;
      RECT 296.675 3.890 298.525 12.180 ;
      RECT 297.250 2.095 297.950 3.650 ;
      RECT 301.720 1.620 304.335 1.860 ;
      RECT 301.720 1.860 302.120 3.890 ;
      RECT 301.720 3.890 302.735 4.130 ;
      RECT 302.735 3.865 303.025 4.155 ;
      RECT 303.010 2.095 303.710 3.650 ;
      RECT 303.025 3.890 304.285 4.130 ;
      RECT 307.480 2.880 307.880 4.130 ;
      RECT 307.535 2.735 307.825 2.880 ;
      RECT 307.880 3.890 310.045 4.130 ;
      RECT 308.145 1.620 310.415 1.860 ;
      RECT 308.770 2.095 309.470 3.650 ;
      RECT 310.415 1.595 310.705 1.885 ;
      RECT 313.000 0.420 313.460 0.865 ;
      RECT 313.000 3.000 313.460 3.300 ;
      RECT 316.175 1.620 318.735 1.860 ;
      RECT 316.175 1.860 316.465 6.445 ;
      RECT 316.780 9.660 318.740 9.960 ;
      RECT 316.780 11.880 318.740 12.180 ;
      RECT 316.835 3.890 319.055 4.130 ;
      RECT 316.835 4.130 318.685 9.660 ;
      RECT 317.135 3.865 317.425 3.890 ;
      RECT 317.410 2.095 318.110 3.650 ;
      RECT 319.055 3.865 319.345 4.155 ;
      RECT 321.935 1.620 324.495 1.860 ;
      RECT 321.935 1.860 322.225 6.865 ;
      RECT 322.540 9.660 324.500 9.960 ;
      RECT 322.540 11.880 324.500 12.180 ;
      RECT 322.595 3.890 324.815 4.130 ;
      RECT 322.595 4.130 324.445 9.660 ;
      RECT 323.170 2.095 323.870 3.650 ;
      RECT 324.815 3.865 325.105 4.155 ;
      RECT 327.640 2.880 328.040 4.130 ;
      RECT 327.695 2.735 327.985 2.880 ;
      RECT 328.040 3.890 330.205 4.130 ;
      RECT 328.305 1.620 330.865 1.860 ;
      RECT 328.930 2.095 329.630 3.650 ;
      RECT 330.575 1.860 330.865 5.185 ;
      RECT 333.455 1.620 336.015 1.860 ;
      RECT 333.455 1.860 333.745 4.765 ;
      RECT 334.115 3.890 334.415 4.130 ;
      RECT 334.415 3.865 334.705 4.155 ;
      RECT 334.690 2.095 335.390 3.650 ;
      RECT 334.705 3.890 335.965 4.130 ;
      RECT 339.160 2.880 339.560 4.130 ;
      RECT 339.215 2.735 339.505 2.880 ;
      RECT 339.560 3.890 341.725 4.130 ;
      RECT 339.825 1.620 342.095 1.860 ;
      RECT 340.450 2.095 341.150 3.650 ;
      RECT 342.095 1.595 342.385 1.885 ;
      RECT 344.680 0.420 346.640 0.865 ;
      RECT 344.680 3.170 346.640 3.470 ;
      RECT 349.295 1.620 351.855 1.860 ;
      RECT 349.295 1.860 349.585 5.605 ;
      RECT 349.955 3.890 350.255 4.130 ;
      RECT 350.255 3.865 350.545 4.155 ;
      RECT 350.530 2.095 351.230 3.650 ;
      RECT 350.545 3.890 351.805 4.130 ;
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
      RECT 97.295 4.790 97.585 5.290 ;
      RECT 100.175 4.370 100.465 4.870 ;
      RECT 101.135 3.865 101.425 4.765 ;
      RECT 106.595 2.095 117.745 3.650 ;
      RECT 108.815 5.630 109.105 6.130 ;
      RECT 111.695 5.210 111.985 5.710 ;
      RECT 112.655 3.865 112.945 5.185 ;
      RECT 118.115 2.095 124.880 3.650 ;
      RECT 120.335 1.115 120.625 1.885 ;
      RECT 127.535 6.470 127.825 6.970 ;
      RECT 128.195 2.095 133.585 3.650 ;
      RECT 128.495 3.865 128.785 6.865 ;
      RECT 133.955 2.095 135.805 3.650 ;
      RECT 134.255 3.865 134.545 4.765 ;
      RECT 135.215 3.650 135.505 5.185 ;
      RECT 139.715 2.095 145.105 3.650 ;
      RECT 145.475 2.095 150.865 3.650 ;
      RECT 145.775 3.865 146.065 4.765 ;
      RECT 151.235 2.095 156.500 3.650 ;
      RECT 153.455 1.115 153.745 1.885 ;
      RECT 159.875 2.095 165.265 3.650 ;
      RECT 165.635 2.095 171.025 3.650 ;
      RECT 165.935 3.865 166.225 5.185 ;
      RECT 171.395 2.095 176.660 3.650 ;
      RECT 173.615 1.115 173.905 1.885 ;
      RECT 180.035 2.095 185.425 3.650 ;
      RECT 185.795 2.095 191.185 3.650 ;
      RECT 191.555 2.095 196.820 3.650 ;
      RECT 191.855 3.865 192.145 5.605 ;
      RECT 193.775 1.115 194.065 1.885 ;
      RECT 200.195 2.095 205.585 3.650 ;
      RECT 205.955 2.095 211.345 3.650 ;
      RECT 211.715 2.095 216.980 3.650 ;
      RECT 212.015 3.865 212.305 6.025 ;
      RECT 213.935 1.115 214.225 1.885 ;
      RECT 220.355 2.095 231.505 3.650 ;
      RECT 220.655 3.865 220.945 7.285 ;
      RECT 226.415 3.865 226.705 7.705 ;
      RECT 231.875 2.095 243.025 3.650 ;
      RECT 234.095 4.790 234.385 5.290 ;
      RECT 236.975 4.370 237.265 4.870 ;
      RECT 237.935 3.865 238.225 4.765 ;
      RECT 243.395 2.095 254.545 3.650 ;
      RECT 245.615 5.630 245.905 6.130 ;
      RECT 248.495 5.210 248.785 5.710 ;
      RECT 249.455 3.865 249.745 5.185 ;
      RECT 254.915 2.095 261.680 3.650 ;
      RECT 257.135 1.115 257.425 1.885 ;
      RECT 264.335 7.310 264.625 7.810 ;
      RECT 264.995 2.095 270.385 3.650 ;
      RECT 265.295 3.865 265.585 7.705 ;
      RECT 270.755 2.095 272.605 3.650 ;
      RECT 271.055 3.865 271.345 4.765 ;
      RECT 272.015 3.650 272.305 5.185 ;
      RECT 275.855 6.890 276.145 7.390 ;
      RECT 276.515 2.095 281.905 3.650 ;
      RECT 282.275 2.095 287.665 3.650 ;
      RECT 282.575 3.865 282.865 4.765 ;
      RECT 288.035 2.095 293.300 3.650 ;
      RECT 290.255 1.115 290.545 1.885 ;
      RECT 296.015 7.310 296.305 7.810 ;
      RECT 296.675 2.095 302.065 3.650 ;
      RECT 302.435 2.095 307.825 3.650 ;
      RECT 302.735 3.865 303.025 5.185 ;
      RECT 308.195 2.095 313.460 3.650 ;
      RECT 310.415 1.115 310.705 1.885 ;
      RECT 316.175 6.050 316.465 6.550 ;
      RECT 316.835 2.095 327.985 3.650 ;
      RECT 317.135 3.865 317.425 5.605 ;
      RECT 321.935 6.470 322.225 6.970 ;
      RECT 328.355 2.095 339.505 3.650 ;
      RECT 330.575 4.790 330.865 5.290 ;
      RECT 333.455 4.370 333.745 4.870 ;
      RECT 334.415 3.865 334.705 4.765 ;
      RECT 339.875 2.095 346.640 3.650 ;
      RECT 342.095 1.115 342.385 1.885 ;
      RECT 349.295 5.210 349.585 5.710 ;
      RECT 349.955 2.095 351.805 3.650 ;
      RECT 350.255 3.865 350.545 5.605 ;
      RECT 351.215 3.650 351.505 4.765 ;
    LAYER Metal3 ;
      RECT 8.975 4.520 100.465 4.720 ;
      RECT 29.135 4.940 97.585 5.140 ;
      RECT 55.055 5.360 111.985 5.560 ;
      RECT 75.215 5.780 109.105 5.980 ;
      RECT 83.855 6.200 316.465 6.400 ;
      RECT 89.615 6.620 322.225 6.820 ;
      RECT 101.135 4.520 134.545 4.720 ;
      RECT 112.655 4.940 135.505 5.140 ;
      RECT 145.775 4.520 237.265 4.720 ;
      RECT 165.935 4.940 234.385 5.140 ;
      RECT 191.855 5.360 248.785 5.560 ;
      RECT 212.015 5.780 245.905 5.980 ;
      RECT 220.655 7.040 276.145 7.240 ;
      RECT 226.415 7.460 296.305 7.660 ;
      RECT 237.935 4.520 271.345 4.720 ;
      RECT 249.455 4.940 272.305 5.140 ;
      RECT 282.575 4.520 333.745 4.720 ;
      RECT 302.735 4.940 330.865 5.140 ;
      RECT 317.135 5.360 350.545 5.560 ;
      RECT 334.415 4.520 351.505 4.720 ;
  END
END cml_nor6_x1

END LIBRARY
