# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_nor6_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_nor6_x1 0 0 ;
  SIZE 352.800 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 88.655 0.300 88.945 1.855 ;
    END
  END A_P
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 82.895 0.300 83.185 1.855 ;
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
        RECT 224.015 0.300 224.305 1.855 ;
    END
  END D_P
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 218.255 0.300 218.545 1.855 ;
    END
  END D_N
  PIN E_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 274.415 0.300 274.705 1.855 ;
    END
  END E_P
  PIN E_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 294.575 0.300 294.865 1.855 ;
    END
  END E_N
  PIN F_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 314.735 0.300 315.025 1.855 ;
    END
  END F_P
  PIN F_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 334.895 0.300 335.185 1.855 ;
    END
  END F_N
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
        RECT 0.000 1.110 352.800 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 352.800 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 352.800 0.420 ;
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
      RECT 97.295 1.860 97.585 6.020 ;
      RECT 100.175 1.620 102.735 1.860 ;
      RECT 100.175 1.860 100.465 5.180 ;
      RECT 100.835 3.890 102.685 4.130 ;
      RECT 101.410 2.095 102.110 3.650 ;
      RECT 105.880 2.675 106.280 3.890 ;
      RECT 105.880 3.890 108.445 4.130 ;
      RECT 105.935 2.530 106.225 2.675 ;
      RECT 106.545 1.620 109.105 1.860 ;
      RECT 107.170 2.095 107.870 3.650 ;
      RECT 108.815 1.860 109.105 7.285 ;
      RECT 111.695 1.620 114.255 1.860 ;
      RECT 111.695 1.860 111.985 6.860 ;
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
      RECT 139.055 1.860 139.345 8.120 ;
      RECT 139.660 9.660 141.620 9.960 ;
      RECT 139.660 11.880 141.620 12.180 ;
      RECT 139.715 3.890 142.225 4.145 ;
      RECT 139.715 4.145 141.565 9.660 ;
      RECT 140.290 2.095 140.990 3.650 ;
      RECT 144.815 1.620 147.375 1.860 ;
      RECT 144.815 1.860 145.105 8.960 ;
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
      RECT 153.455 1.860 153.745 5.600 ;
      RECT 156.335 1.620 158.895 1.860 ;
      RECT 156.335 1.860 156.625 6.025 ;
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
      RECT 177.935 1.620 180.495 1.860 ;
      RECT 177.935 1.860 178.225 4.765 ;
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
      RECT 198.095 1.620 200.655 1.860 ;
      RECT 198.095 1.860 198.385 6.440 ;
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
      RECT 218.255 1.605 220.815 1.860 ;
      RECT 218.860 9.660 220.820 9.960 ;
      RECT 218.860 11.880 220.820 12.180 ;
      RECT 218.915 3.890 220.765 9.660 ;
      RECT 219.490 2.095 220.190 3.650 ;
      RECT 224.015 1.605 226.575 1.860 ;
      RECT 224.620 9.660 226.580 9.960 ;
      RECT 224.620 11.880 226.580 12.180 ;
      RECT 224.675 3.890 226.525 9.660 ;
      RECT 225.250 2.095 225.950 3.650 ;
      RECT 229.720 2.675 230.120 3.890 ;
      RECT 229.720 3.890 232.285 4.130 ;
      RECT 229.775 2.530 230.065 2.675 ;
      RECT 230.385 1.620 232.945 1.860 ;
      RECT 231.010 2.095 231.710 3.650 ;
      RECT 232.655 1.860 232.945 5.180 ;
      RECT 235.535 1.620 238.095 1.860 ;
      RECT 235.535 1.860 235.825 5.605 ;
      RECT 236.195 3.890 238.045 4.130 ;
      RECT 236.770 2.095 237.470 3.650 ;
      RECT 241.240 2.675 241.640 3.890 ;
      RECT 241.240 3.890 243.805 4.130 ;
      RECT 241.295 2.530 241.585 2.675 ;
      RECT 241.905 1.620 244.465 1.860 ;
      RECT 242.530 2.095 243.230 3.650 ;
      RECT 244.175 1.860 244.465 7.700 ;
      RECT 247.055 1.620 249.615 1.860 ;
      RECT 247.055 1.860 247.345 8.540 ;
      RECT 247.715 3.890 249.565 4.130 ;
      RECT 248.290 2.095 248.990 3.650 ;
      RECT 252.760 2.675 253.160 3.890 ;
      RECT 252.760 3.890 255.325 4.130 ;
      RECT 252.815 2.530 253.105 2.675 ;
      RECT 253.425 1.620 256.190 1.860 ;
      RECT 254.050 2.095 254.750 3.650 ;
      RECT 258.280 0.420 260.240 0.865 ;
      RECT 258.280 3.170 260.240 3.470 ;
      RECT 262.895 1.620 265.455 1.860 ;
      RECT 262.895 1.860 263.185 6.440 ;
      RECT 263.555 3.890 265.405 4.130 ;
      RECT 264.130 2.095 264.830 3.650 ;
      RECT 268.600 1.620 271.215 1.860 ;
      RECT 268.600 1.860 269.000 3.890 ;
      RECT 268.600 3.890 271.165 4.130 ;
      RECT 269.890 2.095 270.590 3.650 ;
      RECT 274.415 1.605 276.975 1.860 ;
      RECT 275.075 3.890 276.925 12.180 ;
      RECT 275.650 2.095 276.350 3.650 ;
      RECT 280.120 1.620 282.735 1.860 ;
      RECT 280.120 1.860 280.520 3.890 ;
      RECT 280.120 3.890 282.685 4.130 ;
      RECT 281.410 2.095 282.110 3.650 ;
      RECT 285.880 2.675 286.280 3.890 ;
      RECT 285.880 3.890 288.445 4.130 ;
      RECT 285.935 2.530 286.225 2.675 ;
      RECT 286.545 1.620 289.310 1.860 ;
      RECT 287.170 2.095 287.870 3.650 ;
      RECT 291.400 0.420 291.860 0.865 ;
      RECT 291.400 3.000 291.860 3.300 ;
      RECT 294.575 1.605 297.135 1.860 ;
      RECT 295.235 3.890 297.085 12.180 ;
      RECT 295.810 2.095 296.510 3.650 ;
      RECT 300.280 1.620 302.895 1.860 ;
      RECT 300.280 1.860 300.680 3.890 ;
      RECT 300.280 3.890 302.845 4.130 ;
      RECT 301.570 2.095 302.270 3.650 ;
      RECT 306.040 2.675 306.440 3.890 ;
      RECT 306.040 3.890 308.605 4.130 ;
      RECT 306.095 2.530 306.385 2.675 ;
      RECT 306.705 1.620 309.470 1.860 ;
      RECT 307.330 2.095 308.030 3.650 ;
      RECT 311.560 0.420 312.020 0.865 ;
      RECT 311.560 3.000 312.020 3.300 ;
      RECT 314.735 1.605 317.295 1.860 ;
      RECT 315.395 3.890 317.245 12.180 ;
      RECT 315.970 2.095 316.670 3.650 ;
      RECT 320.440 1.620 323.055 1.860 ;
      RECT 320.440 1.860 320.840 3.890 ;
      RECT 320.440 3.890 323.005 4.130 ;
      RECT 321.730 2.095 322.430 3.650 ;
      RECT 326.200 2.675 326.600 3.890 ;
      RECT 326.200 3.890 328.765 4.130 ;
      RECT 326.255 2.530 326.545 2.675 ;
      RECT 326.865 1.620 329.630 1.860 ;
      RECT 327.490 2.095 328.190 3.650 ;
      RECT 331.720 0.420 332.180 0.865 ;
      RECT 331.720 3.000 332.180 3.300 ;
      RECT 334.895 1.605 337.455 1.860 ;
      RECT 335.555 3.890 337.405 12.180 ;
      RECT 336.130 2.095 336.830 3.650 ;
      RECT 340.600 1.620 343.215 1.860 ;
      RECT 340.600 1.860 341.000 3.890 ;
      RECT 340.600 3.890 343.165 4.130 ;
      RECT 341.890 2.095 342.590 3.650 ;
      RECT 346.360 2.675 346.760 3.890 ;
      RECT 346.360 3.890 348.925 4.130 ;
      RECT 346.415 2.530 346.705 2.675 ;
      RECT 347.025 1.620 349.790 1.860 ;
      RECT 347.650 2.095 348.350 3.650 ;
      RECT 351.880 0.420 352.340 0.865 ;
      RECT 351.880 3.000 352.340 3.300 ;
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
      RECT 97.090 5.525 97.790 5.815 ;
      RECT 97.295 5.320 97.585 5.525 ;
      RECT 97.295 5.815 97.585 6.020 ;
      RECT 99.970 4.685 100.670 4.975 ;
      RECT 100.175 4.480 100.465 4.685 ;
      RECT 100.175 4.975 100.465 5.180 ;
      RECT 100.930 3.865 101.630 4.155 ;
      RECT 101.135 4.155 101.425 4.765 ;
      RECT 106.595 2.095 117.745 3.650 ;
      RECT 108.815 6.890 109.105 7.390 ;
      RECT 111.490 6.365 112.190 6.655 ;
      RECT 111.695 6.160 111.985 6.365 ;
      RECT 111.695 6.655 111.985 6.860 ;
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
      RECT 138.850 7.625 139.550 7.915 ;
      RECT 139.055 7.420 139.345 7.625 ;
      RECT 139.055 7.915 139.345 8.120 ;
      RECT 139.715 2.095 150.865 3.650 ;
      RECT 139.810 3.865 140.510 4.155 ;
      RECT 140.015 4.155 140.305 4.765 ;
      RECT 141.115 3.895 141.935 4.185 ;
      RECT 144.610 8.465 145.310 8.755 ;
      RECT 144.815 8.260 145.105 8.465 ;
      RECT 144.815 8.755 145.105 8.960 ;
      RECT 146.875 3.895 147.695 4.185 ;
      RECT 151.235 2.095 162.385 3.650 ;
      RECT 153.250 5.105 153.950 5.395 ;
      RECT 153.455 4.900 153.745 5.105 ;
      RECT 153.455 5.395 153.745 5.600 ;
      RECT 156.335 5.630 156.625 6.130 ;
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
      RECT 177.935 4.370 178.225 4.870 ;
      RECT 178.595 2.095 183.985 3.650 ;
      RECT 184.355 2.095 189.745 3.650 ;
      RECT 184.450 3.865 185.150 4.155 ;
      RECT 184.655 4.155 184.945 6.025 ;
      RECT 190.115 2.095 195.380 3.650 ;
      RECT 192.130 1.595 192.830 1.885 ;
      RECT 192.335 1.115 192.625 1.595 ;
      RECT 197.890 5.945 198.590 6.235 ;
      RECT 198.095 5.740 198.385 5.945 ;
      RECT 198.095 6.235 198.385 6.440 ;
      RECT 198.755 2.095 204.145 3.650 ;
      RECT 204.515 2.095 209.905 3.650 ;
      RECT 204.610 3.865 205.310 4.155 ;
      RECT 204.610 5.105 205.310 5.395 ;
      RECT 204.815 4.155 205.105 5.105 ;
      RECT 210.275 2.095 215.540 3.650 ;
      RECT 212.290 1.595 212.990 1.885 ;
      RECT 212.495 1.115 212.785 1.595 ;
      RECT 218.545 1.565 219.365 1.855 ;
      RECT 218.915 2.095 230.065 3.650 ;
      RECT 219.010 3.865 219.710 4.155 ;
      RECT 219.215 4.155 219.505 4.765 ;
      RECT 224.305 1.565 225.125 1.855 ;
      RECT 224.770 3.865 225.470 4.155 ;
      RECT 224.770 5.945 225.470 6.235 ;
      RECT 224.975 4.155 225.265 5.945 ;
      RECT 230.435 2.095 241.585 3.650 ;
      RECT 232.450 4.685 233.150 4.975 ;
      RECT 232.655 4.480 232.945 4.685 ;
      RECT 232.655 4.975 232.945 5.180 ;
      RECT 235.535 5.210 235.825 5.710 ;
      RECT 236.290 3.865 236.990 4.155 ;
      RECT 236.495 4.155 236.785 6.865 ;
      RECT 241.955 2.095 253.105 3.650 ;
      RECT 243.970 7.205 244.670 7.495 ;
      RECT 244.175 7.000 244.465 7.205 ;
      RECT 244.175 7.495 244.465 7.700 ;
      RECT 246.850 8.045 247.550 8.335 ;
      RECT 247.055 7.840 247.345 8.045 ;
      RECT 247.055 8.335 247.345 8.540 ;
      RECT 247.810 3.865 248.510 4.155 ;
      RECT 248.015 4.155 248.305 8.965 ;
      RECT 253.475 2.095 260.240 3.650 ;
      RECT 255.490 1.595 256.190 1.885 ;
      RECT 255.695 1.115 255.985 1.595 ;
      RECT 262.690 5.945 263.390 6.235 ;
      RECT 262.895 5.740 263.185 5.945 ;
      RECT 262.895 6.235 263.185 6.440 ;
      RECT 263.555 2.095 268.945 3.650 ;
      RECT 263.650 3.865 264.350 4.155 ;
      RECT 263.650 5.945 264.350 6.235 ;
      RECT 263.855 4.155 264.145 5.945 ;
      RECT 269.315 2.095 271.165 3.650 ;
      RECT 269.410 3.865 270.110 4.155 ;
      RECT 269.615 4.155 269.905 6.865 ;
      RECT 270.575 3.650 270.865 8.965 ;
      RECT 274.705 1.565 275.525 1.855 ;
      RECT 275.075 2.095 280.465 3.650 ;
      RECT 280.835 2.095 286.225 3.650 ;
      RECT 280.930 3.865 281.630 4.155 ;
      RECT 281.135 4.155 281.425 5.605 ;
      RECT 286.595 2.095 291.860 3.650 ;
      RECT 288.610 1.595 289.310 1.885 ;
      RECT 288.815 1.115 289.105 1.595 ;
      RECT 294.865 1.565 295.685 1.855 ;
      RECT 295.235 2.095 300.625 3.650 ;
      RECT 300.995 2.095 306.385 3.650 ;
      RECT 301.090 3.865 301.790 4.155 ;
      RECT 301.090 4.685 301.790 4.975 ;
      RECT 301.295 4.155 301.585 4.685 ;
      RECT 306.755 2.095 312.020 3.650 ;
      RECT 308.770 1.595 309.470 1.885 ;
      RECT 308.975 1.115 309.265 1.595 ;
      RECT 315.025 1.565 315.845 1.855 ;
      RECT 315.395 2.095 320.785 3.650 ;
      RECT 321.155 2.095 326.545 3.650 ;
      RECT 326.915 2.095 332.180 3.650 ;
      RECT 327.010 3.865 327.710 4.155 ;
      RECT 327.010 8.045 327.710 8.335 ;
      RECT 327.215 4.155 327.505 8.045 ;
      RECT 328.930 1.595 329.630 1.885 ;
      RECT 329.135 1.115 329.425 1.595 ;
      RECT 335.185 1.565 336.005 1.855 ;
      RECT 335.555 2.095 340.945 3.650 ;
      RECT 341.315 2.095 346.705 3.650 ;
      RECT 347.075 2.095 352.340 3.650 ;
      RECT 347.170 3.865 347.870 4.155 ;
      RECT 347.170 7.205 347.870 7.495 ;
      RECT 347.375 4.155 347.665 7.205 ;
      RECT 349.090 1.595 349.790 1.885 ;
      RECT 349.295 1.115 349.585 1.595 ;
    LAYER Metal3 ;
      RECT 8.770 4.640 100.670 5.020 ;
      RECT 28.930 5.480 97.790 5.860 ;
      RECT 54.850 6.320 112.190 6.700 ;
      RECT 75.215 7.040 109.105 7.240 ;
      RECT 83.650 7.580 139.550 7.960 ;
      RECT 89.410 8.420 145.310 8.800 ;
      RECT 101.135 4.520 134.545 4.720 ;
      RECT 112.655 4.940 135.505 5.140 ;
      RECT 140.015 4.520 173.425 4.720 ;
      RECT 153.250 5.060 205.310 5.440 ;
      RECT 156.335 5.780 184.945 5.980 ;
      RECT 157.295 6.200 174.385 6.400 ;
      RECT 177.935 4.520 219.505 4.720 ;
      RECT 197.890 5.900 264.350 6.280 ;
      RECT 232.450 4.640 301.790 5.020 ;
      RECT 235.535 5.360 281.425 5.560 ;
      RECT 236.495 6.620 269.905 6.820 ;
      RECT 243.970 7.160 347.870 7.540 ;
      RECT 246.850 8.000 327.710 8.380 ;
      RECT 248.015 8.720 270.865 8.920 ;
  END
END cml_nor6_x1

END LIBRARY
