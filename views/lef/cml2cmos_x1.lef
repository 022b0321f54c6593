# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml2cmos_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml2cmos_x1 0 0 ;
  SIZE 156.960 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.255 0.300 2.545 1.855 ;
    END
  END A_P
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.415 0.300 22.705 1.855 ;
    END
  END A_N
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 150.095 2.755 150.385 8.745 ;
    END
  END Z
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 156.960 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 156.960 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 156.960 0.420 ;
    END
  END VEE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 139.050 10.680 149.420 11.050 ;
    END
  END VDD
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
      RECT 42.575 1.860 42.865 5.180 ;
      RECT 43.235 3.890 45.085 4.130 ;
      RECT 43.810 2.095 44.510 3.650 ;
      RECT 48.335 1.620 50.895 1.860 ;
      RECT 48.335 1.860 48.625 6.020 ;
      RECT 48.995 3.890 50.845 4.130 ;
      RECT 49.570 2.095 50.270 3.650 ;
      RECT 54.040 2.675 54.440 3.890 ;
      RECT 54.040 3.890 56.605 4.130 ;
      RECT 54.095 2.530 54.385 2.675 ;
      RECT 54.705 1.620 57.470 1.860 ;
      RECT 55.330 2.095 56.030 3.650 ;
      RECT 59.560 0.420 60.520 0.865 ;
      RECT 59.560 3.125 60.520 3.425 ;
      RECT 63.825 1.620 66.590 1.860 ;
      RECT 63.875 3.890 65.725 4.130 ;
      RECT 64.450 2.095 65.150 3.650 ;
      RECT 68.680 0.420 69.140 0.865 ;
      RECT 68.680 3.000 69.140 3.300 ;
      RECT 71.820 11.080 136.220 12.180 ;
      RECT 71.890 5.600 72.050 11.080 ;
      RECT 72.240 5.095 72.560 5.385 ;
      RECT 72.655 7.455 72.945 7.745 ;
      RECT 72.720 5.600 72.880 7.455 ;
      RECT 72.720 7.745 72.880 9.600 ;
      RECT 75.540 5.600 75.700 11.080 ;
      RECT 75.890 5.095 76.210 5.385 ;
      RECT 76.305 5.600 76.595 6.000 ;
      RECT 79.190 5.600 79.350 11.080 ;
      RECT 79.955 7.955 80.245 8.245 ;
      RECT 80.020 5.600 80.180 7.955 ;
      RECT 80.020 8.245 80.180 10.600 ;
      RECT 80.850 5.600 81.010 11.080 ;
      RECT 81.125 2.240 81.415 2.530 ;
      RECT 81.190 1.900 81.350 2.240 ;
      RECT 81.190 2.530 81.350 3.900 ;
      RECT 81.615 7.955 81.905 8.245 ;
      RECT 81.680 5.600 81.840 7.955 ;
      RECT 81.680 8.245 81.840 10.600 ;
      RECT 81.955 3.270 82.245 3.560 ;
      RECT 82.020 1.900 82.180 3.270 ;
      RECT 82.020 3.560 82.180 3.900 ;
      RECT 82.510 5.600 82.670 11.080 ;
      RECT 82.785 2.240 83.075 2.530 ;
      RECT 82.850 1.900 83.010 2.240 ;
      RECT 82.850 2.530 83.010 3.900 ;
      RECT 83.275 7.955 83.565 8.245 ;
      RECT 83.340 5.600 83.500 7.955 ;
      RECT 83.340 8.245 83.500 10.600 ;
      RECT 83.615 3.270 83.905 3.560 ;
      RECT 83.680 1.900 83.840 3.270 ;
      RECT 83.680 3.560 83.840 3.900 ;
      RECT 84.090 4.115 84.410 4.405 ;
      RECT 84.170 5.600 84.330 11.080 ;
      RECT 84.445 2.240 84.735 2.530 ;
      RECT 84.510 1.900 84.670 2.240 ;
      RECT 84.510 2.530 84.670 3.900 ;
      RECT 84.935 7.955 85.225 8.245 ;
      RECT 85.000 5.600 85.160 7.955 ;
      RECT 85.000 8.245 85.160 10.600 ;
      RECT 85.275 3.270 85.565 3.560 ;
      RECT 85.340 1.900 85.500 3.270 ;
      RECT 85.340 3.560 85.500 3.900 ;
      RECT 85.830 5.600 85.990 11.080 ;
      RECT 86.105 2.240 86.395 2.530 ;
      RECT 86.170 1.900 86.330 2.240 ;
      RECT 86.170 2.530 86.330 3.900 ;
      RECT 86.240 5.095 86.560 5.385 ;
      RECT 86.595 7.955 86.885 8.245 ;
      RECT 86.660 5.600 86.820 7.955 ;
      RECT 86.660 8.245 86.820 10.600 ;
      RECT 87.490 5.600 87.650 11.080 ;
      RECT 88.255 7.955 88.545 8.245 ;
      RECT 88.320 5.600 88.480 7.955 ;
      RECT 88.320 8.245 88.480 10.600 ;
      RECT 89.150 5.600 89.310 11.080 ;
      RECT 89.425 2.240 89.715 2.530 ;
      RECT 89.490 1.900 89.650 2.240 ;
      RECT 89.490 2.530 89.650 3.900 ;
      RECT 89.840 4.115 90.160 4.405 ;
      RECT 89.915 7.955 90.205 8.245 ;
      RECT 89.980 5.600 90.140 7.955 ;
      RECT 89.980 8.245 90.140 10.600 ;
      RECT 90.255 3.270 90.545 3.560 ;
      RECT 90.320 1.900 90.480 3.270 ;
      RECT 90.320 3.560 90.480 3.900 ;
      RECT 90.810 5.600 90.970 11.080 ;
      RECT 91.575 7.955 91.865 8.245 ;
      RECT 91.640 5.600 91.800 7.955 ;
      RECT 91.640 8.245 91.800 10.600 ;
      RECT 92.470 5.600 92.630 11.080 ;
      RECT 93.690 5.600 93.850 11.080 ;
      RECT 94.455 7.955 94.745 8.245 ;
      RECT 94.520 5.600 94.680 7.955 ;
      RECT 94.520 8.245 94.680 10.600 ;
      RECT 95.350 5.600 95.510 11.080 ;
      RECT 96.115 7.955 96.405 8.245 ;
      RECT 96.180 5.600 96.340 7.955 ;
      RECT 96.180 8.245 96.340 10.600 ;
      RECT 97.010 5.600 97.170 11.080 ;
      RECT 97.775 7.955 98.065 8.245 ;
      RECT 97.840 5.600 98.000 7.955 ;
      RECT 97.840 8.245 98.000 10.600 ;
      RECT 98.670 5.600 98.830 11.080 ;
      RECT 99.435 7.955 99.725 8.245 ;
      RECT 99.500 5.600 99.660 7.955 ;
      RECT 99.500 8.245 99.660 10.600 ;
      RECT 100.330 5.600 100.490 11.080 ;
      RECT 100.740 5.095 101.060 5.385 ;
      RECT 101.095 7.955 101.385 8.245 ;
      RECT 101.160 5.600 101.320 7.955 ;
      RECT 101.160 8.245 101.320 10.600 ;
      RECT 101.990 5.600 102.150 11.080 ;
      RECT 102.755 7.955 103.045 8.245 ;
      RECT 102.820 5.600 102.980 7.955 ;
      RECT 102.820 8.245 102.980 10.600 ;
      RECT 103.650 5.600 103.810 11.080 ;
      RECT 104.415 7.955 104.705 8.245 ;
      RECT 104.480 5.600 104.640 7.955 ;
      RECT 104.480 8.245 104.640 10.600 ;
      RECT 105.310 5.600 105.470 11.080 ;
      RECT 106.075 7.955 106.365 8.245 ;
      RECT 106.140 5.600 106.300 7.955 ;
      RECT 106.140 8.245 106.300 10.600 ;
      RECT 106.970 5.600 107.130 11.080 ;
      RECT 108.190 5.600 108.350 11.080 ;
      RECT 108.955 7.955 109.245 8.245 ;
      RECT 109.020 5.600 109.180 7.955 ;
      RECT 109.020 8.245 109.180 10.600 ;
      RECT 109.850 5.600 110.010 11.080 ;
      RECT 110.190 0.420 110.350 3.900 ;
      RECT 110.390 4.115 110.710 4.405 ;
      RECT 110.615 7.955 110.905 8.245 ;
      RECT 110.635 2.755 110.925 3.045 ;
      RECT 110.680 5.600 110.840 7.955 ;
      RECT 110.680 8.245 110.840 10.600 ;
      RECT 110.700 1.900 110.860 2.755 ;
      RECT 110.700 3.045 110.860 3.900 ;
      RECT 111.510 5.600 111.670 11.080 ;
      RECT 112.275 7.955 112.565 8.245 ;
      RECT 112.340 5.600 112.500 7.955 ;
      RECT 112.340 8.245 112.500 10.600 ;
      RECT 113.170 5.600 113.330 11.080 ;
      RECT 113.935 7.955 114.225 8.245 ;
      RECT 114.000 5.600 114.160 7.955 ;
      RECT 114.000 8.245 114.160 10.600 ;
      RECT 114.020 0.420 114.180 3.900 ;
      RECT 114.190 4.115 114.510 4.405 ;
      RECT 114.465 2.755 114.755 3.045 ;
      RECT 114.530 1.900 114.690 2.755 ;
      RECT 114.530 3.045 114.690 3.900 ;
      RECT 114.830 5.600 114.990 11.080 ;
      RECT 115.595 7.955 115.885 8.245 ;
      RECT 115.660 5.600 115.820 7.955 ;
      RECT 115.660 8.245 115.820 10.600 ;
      RECT 115.740 5.095 116.060 5.385 ;
      RECT 116.490 5.600 116.650 11.080 ;
      RECT 117.255 7.955 117.545 8.245 ;
      RECT 117.320 5.600 117.480 7.955 ;
      RECT 117.320 8.245 117.480 10.600 ;
      RECT 118.150 5.600 118.310 11.080 ;
      RECT 118.915 7.955 119.205 8.245 ;
      RECT 118.980 5.600 119.140 7.955 ;
      RECT 118.980 8.245 119.140 10.600 ;
      RECT 119.810 5.600 119.970 11.080 ;
      RECT 120.575 7.955 120.865 8.245 ;
      RECT 120.640 5.600 120.800 7.955 ;
      RECT 120.640 8.245 120.800 10.600 ;
      RECT 121.470 5.600 121.630 11.080 ;
      RECT 122.690 5.600 122.850 11.080 ;
      RECT 123.455 7.955 123.745 8.245 ;
      RECT 123.520 5.600 123.680 7.955 ;
      RECT 123.520 8.245 123.680 10.600 ;
      RECT 124.350 5.600 124.510 11.080 ;
      RECT 125.115 7.955 125.405 8.245 ;
      RECT 125.180 5.600 125.340 7.955 ;
      RECT 125.180 8.245 125.340 10.600 ;
      RECT 126.010 5.600 126.170 11.080 ;
      RECT 126.775 7.955 127.065 8.245 ;
      RECT 126.840 5.600 127.000 7.955 ;
      RECT 126.840 8.245 127.000 10.600 ;
      RECT 127.670 5.600 127.830 11.080 ;
      RECT 128.435 7.955 128.725 8.245 ;
      RECT 128.500 5.600 128.660 7.955 ;
      RECT 128.500 8.245 128.660 10.600 ;
      RECT 129.330 5.600 129.490 11.080 ;
      RECT 129.740 5.095 130.060 5.385 ;
      RECT 130.095 7.955 130.385 8.245 ;
      RECT 130.160 5.600 130.320 7.955 ;
      RECT 130.160 8.245 130.320 10.600 ;
      RECT 130.990 5.600 131.150 11.080 ;
      RECT 131.755 7.955 132.045 8.245 ;
      RECT 131.820 5.600 131.980 7.955 ;
      RECT 131.820 8.245 131.980 10.600 ;
      RECT 132.650 5.600 132.810 11.080 ;
      RECT 133.415 7.955 133.705 8.245 ;
      RECT 133.480 5.600 133.640 7.955 ;
      RECT 133.480 8.245 133.640 10.600 ;
      RECT 134.310 5.600 134.470 11.080 ;
      RECT 135.075 7.955 135.365 8.245 ;
      RECT 135.140 5.600 135.300 7.955 ;
      RECT 135.140 8.245 135.300 10.600 ;
      RECT 135.970 5.600 136.130 11.080 ;
      RECT 139.120 7.600 139.280 10.680 ;
      RECT 139.490 7.095 139.810 7.385 ;
      RECT 139.935 7.550 140.225 7.950 ;
      RECT 140.870 0.420 141.030 2.400 ;
      RECT 141.040 2.615 141.360 2.905 ;
      RECT 141.315 2.005 141.380 2.295 ;
      RECT 141.380 1.900 141.540 2.400 ;
      RECT 141.540 2.005 141.605 2.295 ;
      RECT 143.820 7.600 143.980 10.680 ;
      RECT 143.990 7.095 144.310 7.385 ;
      RECT 144.265 7.955 144.555 8.245 ;
      RECT 144.330 7.600 144.490 7.955 ;
      RECT 144.330 8.245 144.490 8.600 ;
      RECT 145.200 0.420 145.360 3.900 ;
      RECT 145.390 4.115 145.710 4.405 ;
      RECT 145.645 2.755 145.935 3.045 ;
      RECT 145.710 1.900 145.870 2.755 ;
      RECT 145.710 3.045 145.870 3.900 ;
      RECT 148.150 7.600 148.310 10.680 ;
      RECT 148.390 7.095 148.710 7.385 ;
      RECT 148.595 8.455 148.885 8.745 ;
      RECT 148.660 7.600 148.820 8.455 ;
      RECT 148.660 8.745 148.820 9.600 ;
      RECT 149.170 7.600 149.330 10.680 ;
      RECT 149.420 10.680 150.165 11.050 ;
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
      RECT 42.370 4.685 43.070 4.975 ;
      RECT 42.575 4.480 42.865 4.685 ;
      RECT 42.575 4.975 42.865 5.180 ;
      RECT 43.235 2.095 54.385 3.650 ;
      RECT 43.330 3.865 44.030 4.155 ;
      RECT 43.330 4.685 44.030 4.975 ;
      RECT 43.535 4.155 43.825 4.685 ;
      RECT 48.130 5.525 48.830 5.815 ;
      RECT 48.335 5.320 48.625 5.525 ;
      RECT 48.335 5.815 48.625 6.020 ;
      RECT 49.090 3.865 49.790 4.155 ;
      RECT 49.090 5.525 49.790 5.815 ;
      RECT 49.295 4.155 49.585 5.525 ;
      RECT 54.755 2.095 60.520 3.650 ;
      RECT 56.770 1.595 57.470 1.885 ;
      RECT 56.975 1.115 57.265 1.595 ;
      RECT 63.875 2.095 69.140 3.650 ;
      RECT 63.970 3.865 64.670 4.155 ;
      RECT 63.970 6.365 64.670 6.655 ;
      RECT 64.175 4.155 64.465 6.365 ;
      RECT 65.890 1.595 66.590 1.885 ;
      RECT 66.095 1.115 66.385 1.595 ;
      RECT 72.255 4.885 72.545 5.385 ;
      RECT 72.550 7.455 73.650 7.745 ;
      RECT 75.905 4.885 76.195 5.385 ;
      RECT 76.200 5.655 77.300 5.945 ;
      RECT 79.850 7.955 91.970 8.245 ;
      RECT 81.020 2.240 86.500 2.530 ;
      RECT 81.850 3.270 85.670 3.560 ;
      RECT 84.105 4.115 84.395 4.615 ;
      RECT 86.255 4.885 86.545 5.385 ;
      RECT 89.320 2.240 90.420 2.530 ;
      RECT 89.855 4.115 90.145 4.615 ;
      RECT 90.150 3.270 91.250 3.560 ;
      RECT 94.350 7.955 106.470 8.245 ;
      RECT 100.755 4.885 101.045 5.385 ;
      RECT 108.850 7.955 120.970 8.245 ;
      RECT 110.405 4.115 110.695 4.615 ;
      RECT 110.530 2.755 111.630 3.045 ;
      RECT 114.205 4.115 114.495 4.615 ;
      RECT 114.360 2.755 115.460 3.045 ;
      RECT 115.755 4.885 116.045 5.385 ;
      RECT 123.350 7.955 135.470 8.245 ;
      RECT 129.755 4.885 130.045 5.385 ;
      RECT 139.505 6.885 139.795 7.385 ;
      RECT 139.830 7.605 140.930 7.895 ;
      RECT 141.055 2.615 141.345 3.115 ;
      RECT 141.210 2.005 142.310 2.295 ;
      RECT 144.005 6.885 144.295 7.385 ;
      RECT 144.160 7.955 145.260 8.245 ;
      RECT 145.405 4.115 145.695 4.615 ;
      RECT 145.540 2.755 150.095 3.045 ;
      RECT 148.405 6.885 148.695 7.385 ;
      RECT 148.490 8.455 150.095 8.745 ;
      RECT 149.875 10.600 150.165 11.100 ;
      RECT 150.165 10.705 150.395 10.995 ;
    LAYER Metal3 ;
      RECT 8.770 4.640 43.070 5.020 ;
      RECT 28.930 5.480 48.830 5.860 ;
      RECT 43.330 4.640 70.970 5.020 ;
      RECT 49.090 5.480 71.470 5.860 ;
      RECT 63.970 6.320 71.970 6.700 ;
      RECT 72.255 4.885 72.545 5.385 ;
      RECT 72.955 7.350 73.245 7.850 ;
      RECT 75.905 4.885 76.195 5.385 ;
      RECT 76.605 5.550 76.895 6.050 ;
      RECT 83.105 2.135 83.395 2.635 ;
      RECT 83.605 3.165 83.895 3.665 ;
      RECT 84.105 4.115 84.395 4.615 ;
      RECT 85.755 7.850 86.045 8.350 ;
      RECT 86.255 4.885 86.545 5.385 ;
      RECT 89.355 2.135 89.645 2.635 ;
      RECT 89.855 4.115 90.145 4.615 ;
      RECT 90.555 3.165 90.845 3.665 ;
      RECT 100.255 7.850 100.545 8.350 ;
      RECT 100.755 4.885 101.045 5.385 ;
      RECT 110.405 4.115 110.695 4.615 ;
      RECT 110.955 2.650 111.245 3.150 ;
      RECT 114.205 4.115 114.495 4.615 ;
      RECT 114.755 2.650 115.045 3.150 ;
      RECT 115.255 7.850 115.545 8.350 ;
      RECT 115.755 4.885 116.045 5.385 ;
      RECT 129.255 7.850 129.545 8.350 ;
      RECT 129.755 4.885 130.045 5.385 ;
      RECT 139.505 6.885 139.795 7.385 ;
      RECT 140.255 7.500 140.545 8.000 ;
      RECT 141.055 2.615 141.345 3.115 ;
      RECT 141.605 1.900 141.895 2.400 ;
      RECT 144.005 6.885 144.295 7.385 ;
      RECT 144.555 7.850 144.845 8.350 ;
      RECT 145.405 4.115 145.695 4.615 ;
      RECT 145.955 2.650 146.245 3.150 ;
      RECT 148.405 6.885 148.695 7.385 ;
      RECT 148.905 8.350 149.195 8.850 ;
      RECT 150.105 10.600 150.395 11.100 ;
    LAYER Metal4 ;
      RECT 70.475 1.535 70.765 4.975 ;
      RECT 70.975 1.955 71.265 5.815 ;
      RECT 71.475 2.375 71.765 6.655 ;
      RECT 72.255 2.375 72.545 5.385 ;
      RECT 72.955 2.375 73.245 7.745 ;
      RECT 75.905 2.375 76.195 5.385 ;
      RECT 76.605 2.795 76.895 5.945 ;
      RECT 83.105 2.240 83.395 2.740 ;
      RECT 83.605 2.795 83.895 3.560 ;
      RECT 84.105 2.795 84.395 4.405 ;
      RECT 85.755 1.535 86.045 8.245 ;
      RECT 86.255 1.535 86.545 5.385 ;
      RECT 89.355 2.240 89.645 3.505 ;
      RECT 89.855 2.795 90.145 4.405 ;
      RECT 90.555 3.270 90.845 3.925 ;
      RECT 100.255 3.635 100.545 8.245 ;
      RECT 100.755 1.535 101.045 5.385 ;
      RECT 110.405 1.535 110.695 4.405 ;
      RECT 110.955 1.535 111.245 3.045 ;
      RECT 114.205 1.535 114.495 4.405 ;
      RECT 114.755 2.755 115.045 3.505 ;
      RECT 115.255 1.955 115.545 8.245 ;
      RECT 115.755 1.955 116.045 5.385 ;
      RECT 129.255 1.535 129.545 8.245 ;
      RECT 129.755 1.955 130.045 5.385 ;
      RECT 139.505 1.535 139.795 7.385 ;
      RECT 140.255 3.215 140.545 7.895 ;
      RECT 141.055 2.615 141.345 3.505 ;
      RECT 141.605 1.535 141.895 2.295 ;
      RECT 144.005 3.215 144.295 7.385 ;
      RECT 144.555 1.535 144.845 8.245 ;
      RECT 145.405 1.535 145.695 4.405 ;
      RECT 145.955 1.955 146.245 3.045 ;
      RECT 148.405 1.535 148.695 7.385 ;
      RECT 148.905 1.955 149.195 8.745 ;
      RECT 150.105 2.375 150.395 10.995 ;
    LAYER Metal5 ;
      RECT 70.475 1.580 101.045 1.780 ;
      RECT 70.975 2.000 130.045 2.200 ;
      RECT 71.475 2.420 76.195 2.620 ;
      RECT 76.605 2.840 90.145 3.040 ;
      RECT 83.105 2.420 150.395 2.620 ;
      RECT 89.355 3.260 144.295 3.460 ;
      RECT 90.555 3.680 100.545 3.880 ;
      RECT 110.405 1.580 129.545 1.780 ;
      RECT 139.505 1.580 148.695 1.780 ;
      RECT 145.955 2.000 149.195 2.200 ;
  END
END cml2cmos_x1

END LIBRARY
