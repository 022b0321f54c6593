# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ecl_and2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ecl_and2_x1 0 0 ;
  SIZE 125.280 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 62.735 0.300 63.025 1.855 ;
    END
  END A_P
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 68.495 0.300 68.785 1.855 ;
    END
  END A_N
  PIN B_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.015 0.300 8.305 1.855 ;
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
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 116.015 3.895 116.305 6.500 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 45.455 3.895 45.745 6.500 ;
    END
  END Z_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 125.280 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 125.280 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 125.280 0.420 ;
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
      RECT 36.815 1.860 37.105 6.860 ;
      RECT 37.475 3.890 39.325 12.180 ;
      RECT 38.050 2.095 38.750 3.650 ;
      RECT 42.520 1.620 45.135 1.860 ;
      RECT 42.520 1.860 42.920 3.890 ;
      RECT 42.520 3.890 43.235 4.130 ;
      RECT 43.235 3.890 45.745 4.145 ;
      RECT 43.810 2.095 44.510 3.650 ;
      RECT 48.280 2.675 48.680 3.890 ;
      RECT 48.280 3.890 50.845 4.130 ;
      RECT 48.335 2.530 48.625 2.675 ;
      RECT 48.945 1.620 51.710 1.860 ;
      RECT 49.570 2.095 50.270 3.650 ;
      RECT 53.800 0.420 54.260 0.865 ;
      RECT 53.800 3.000 54.260 3.300 ;
      RECT 56.975 1.620 59.535 1.860 ;
      RECT 56.975 1.860 57.265 12.180 ;
      RECT 57.580 9.660 59.540 9.960 ;
      RECT 57.580 11.880 59.540 12.180 ;
      RECT 57.635 3.890 59.485 9.660 ;
      RECT 58.210 2.095 58.910 3.650 ;
      RECT 62.680 2.675 63.080 3.890 ;
      RECT 62.680 3.890 65.245 4.130 ;
      RECT 62.735 1.605 65.295 1.860 ;
      RECT 62.735 2.530 63.025 2.675 ;
      RECT 63.970 2.095 64.670 3.650 ;
      RECT 68.495 1.605 71.055 1.860 ;
      RECT 69.155 3.890 71.005 4.130 ;
      RECT 69.730 2.095 70.430 3.650 ;
      RECT 74.255 1.620 76.815 1.860 ;
      RECT 74.255 1.860 74.545 12.180 ;
      RECT 74.860 9.660 76.820 9.960 ;
      RECT 74.860 11.880 76.820 12.180 ;
      RECT 74.915 3.890 76.765 9.660 ;
      RECT 75.490 2.095 76.190 3.650 ;
      RECT 80.015 1.620 82.575 1.860 ;
      RECT 80.015 1.860 80.305 6.020 ;
      RECT 80.675 3.890 82.525 4.130 ;
      RECT 81.250 2.095 81.950 3.650 ;
      RECT 85.775 1.620 88.335 1.860 ;
      RECT 85.775 1.860 86.065 5.180 ;
      RECT 86.435 3.890 88.285 4.130 ;
      RECT 87.010 2.095 87.710 3.650 ;
      RECT 91.480 2.675 91.880 3.890 ;
      RECT 91.480 3.890 94.045 4.130 ;
      RECT 91.535 2.530 91.825 2.675 ;
      RECT 92.145 1.620 94.910 1.860 ;
      RECT 92.770 2.095 93.470 3.650 ;
      RECT 97.000 0.420 98.960 0.865 ;
      RECT 97.000 3.170 98.960 3.470 ;
      RECT 101.615 1.620 104.175 1.860 ;
      RECT 101.615 1.860 101.905 7.700 ;
      RECT 102.275 3.890 104.125 4.130 ;
      RECT 102.850 2.095 103.550 3.650 ;
      RECT 107.375 1.620 109.935 1.860 ;
      RECT 107.375 1.860 107.665 8.540 ;
      RECT 108.035 3.890 109.885 12.180 ;
      RECT 108.610 2.095 109.310 3.650 ;
      RECT 113.080 1.620 115.695 1.860 ;
      RECT 113.080 1.860 113.480 3.890 ;
      RECT 113.080 3.890 113.795 4.130 ;
      RECT 113.795 3.890 116.305 4.145 ;
      RECT 114.370 2.095 115.070 3.650 ;
      RECT 118.840 2.675 119.240 3.890 ;
      RECT 118.840 3.890 121.405 4.130 ;
      RECT 118.895 2.530 119.185 2.675 ;
      RECT 119.505 1.620 122.270 1.860 ;
      RECT 120.130 2.095 120.830 3.650 ;
      RECT 124.360 0.420 124.820 0.865 ;
      RECT 124.360 3.000 124.820 3.300 ;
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
      RECT 28.930 4.685 29.630 4.975 ;
      RECT 29.135 4.155 29.425 4.685 ;
      RECT 30.850 1.595 31.550 1.885 ;
      RECT 31.055 1.115 31.345 1.595 ;
      RECT 36.610 6.365 37.310 6.655 ;
      RECT 36.815 6.160 37.105 6.365 ;
      RECT 36.815 6.655 37.105 6.860 ;
      RECT 37.475 2.095 42.865 3.650 ;
      RECT 43.235 2.095 48.625 3.650 ;
      RECT 44.635 3.895 45.455 4.185 ;
      RECT 48.995 2.095 54.260 3.650 ;
      RECT 51.010 1.595 51.710 1.885 ;
      RECT 51.215 1.115 51.505 1.595 ;
      RECT 57.635 2.095 63.025 3.650 ;
      RECT 57.730 3.865 58.430 4.155 ;
      RECT 57.730 6.365 58.430 6.655 ;
      RECT 57.935 4.155 58.225 6.365 ;
      RECT 63.025 1.565 63.845 1.855 ;
      RECT 63.395 2.095 71.005 3.650 ;
      RECT 64.450 6.365 65.150 6.655 ;
      RECT 64.655 3.650 64.945 6.365 ;
      RECT 68.785 1.565 69.605 1.855 ;
      RECT 69.250 3.865 69.950 4.155 ;
      RECT 69.250 7.205 69.950 7.495 ;
      RECT 69.455 4.155 69.745 7.205 ;
      RECT 74.915 2.095 76.765 3.650 ;
      RECT 75.010 3.865 75.710 4.155 ;
      RECT 75.010 8.045 75.710 8.335 ;
      RECT 75.215 4.155 75.505 8.045 ;
      RECT 75.970 7.205 76.670 7.495 ;
      RECT 76.175 3.650 76.465 7.205 ;
      RECT 79.810 5.525 80.510 5.815 ;
      RECT 80.015 5.320 80.305 5.525 ;
      RECT 80.015 5.815 80.305 6.020 ;
      RECT 80.675 2.095 91.825 3.650 ;
      RECT 80.770 3.865 81.470 4.155 ;
      RECT 80.770 6.365 81.470 6.655 ;
      RECT 80.975 4.155 81.265 6.365 ;
      RECT 85.570 4.685 86.270 4.975 ;
      RECT 85.775 4.480 86.065 4.685 ;
      RECT 85.775 4.975 86.065 5.180 ;
      RECT 86.530 3.865 87.230 4.155 ;
      RECT 86.530 4.685 87.230 4.975 ;
      RECT 86.735 4.155 87.025 4.685 ;
      RECT 92.195 2.095 98.960 3.650 ;
      RECT 94.210 1.595 94.910 1.885 ;
      RECT 94.415 1.115 94.705 1.595 ;
      RECT 101.410 7.205 102.110 7.495 ;
      RECT 101.615 7.000 101.905 7.205 ;
      RECT 101.615 7.495 101.905 7.700 ;
      RECT 102.275 2.095 104.125 3.650 ;
      RECT 102.370 3.865 103.070 4.155 ;
      RECT 102.370 7.205 103.070 7.495 ;
      RECT 102.575 4.155 102.865 7.205 ;
      RECT 103.330 4.685 104.030 4.975 ;
      RECT 103.535 3.650 103.825 4.685 ;
      RECT 107.170 8.045 107.870 8.335 ;
      RECT 107.375 7.840 107.665 8.045 ;
      RECT 107.375 8.335 107.665 8.540 ;
      RECT 108.035 2.095 113.425 3.650 ;
      RECT 113.795 2.095 119.185 3.650 ;
      RECT 115.195 3.895 116.015 4.185 ;
      RECT 119.555 2.095 124.820 3.650 ;
      RECT 121.570 1.595 122.270 1.885 ;
      RECT 121.775 1.115 122.065 1.595 ;
    LAYER Metal3 ;
      RECT 8.770 4.640 23.870 5.020 ;
      RECT 14.530 5.480 80.510 5.860 ;
      RECT 28.930 4.640 86.270 5.020 ;
      RECT 36.610 6.320 58.430 6.700 ;
      RECT 64.450 6.320 81.470 6.700 ;
      RECT 69.250 7.160 103.070 7.540 ;
      RECT 75.010 8.000 107.870 8.380 ;
      RECT 86.530 4.640 104.030 5.020 ;
  END
END ecl_and2_x1

END LIBRARY
