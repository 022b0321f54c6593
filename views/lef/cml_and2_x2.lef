# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_and2_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_and2_x2 0 0 ;
  SIZE 93.600 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.895 0.300 23.185 1.855 ;
    END
  END A_P
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.575 0.300 30.865 1.855 ;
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
        RECT 75.215 0.300 75.505 1.855 ;
    END
  END B_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 35.375 4.005 35.665 6.500 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.695 4.005 27.985 6.500 ;
    END
  END Z_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 93.600 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 93.600 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 93.600 0.420 ;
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
      RECT 19.240 0.420 20.200 0.865 ;
      RECT 19.240 2.875 20.200 3.175 ;
      RECT 22.895 1.605 27.305 1.860 ;
      RECT 23.425 9.665 27.385 9.965 ;
      RECT 23.425 11.880 27.385 12.180 ;
      RECT 23.555 3.900 27.985 4.340 ;
      RECT 23.555 4.340 27.255 9.665 ;
      RECT 24.130 2.095 24.830 3.650 ;
      RECT 25.980 2.095 26.680 3.650 ;
      RECT 30.575 1.605 34.985 1.860 ;
      RECT 31.105 9.665 35.065 9.965 ;
      RECT 31.105 11.880 35.065 12.180 ;
      RECT 31.235 3.900 35.665 4.340 ;
      RECT 31.235 4.340 34.935 9.665 ;
      RECT 31.810 2.095 32.510 3.650 ;
      RECT 33.660 2.095 34.360 3.650 ;
      RECT 38.200 2.675 38.600 4.340 ;
      RECT 38.255 2.530 38.545 2.675 ;
      RECT 38.600 3.900 42.615 4.340 ;
      RECT 38.865 1.620 43.055 1.860 ;
      RECT 39.490 2.095 40.190 3.650 ;
      RECT 41.340 2.095 42.040 3.650 ;
      RECT 43.055 1.620 43.345 5.180 ;
      RECT 45.935 1.620 46.225 5.180 ;
      RECT 46.225 1.620 50.345 1.860 ;
      RECT 46.595 3.900 50.295 4.340 ;
      RECT 47.170 2.095 47.870 3.650 ;
      RECT 49.020 2.095 49.720 3.650 ;
      RECT 53.560 2.675 53.960 4.340 ;
      RECT 53.615 2.530 53.905 2.675 ;
      RECT 53.960 3.900 57.975 4.340 ;
      RECT 54.225 1.620 58.910 1.860 ;
      RECT 54.850 2.095 55.550 3.650 ;
      RECT 56.700 2.095 57.400 3.650 ;
      RECT 60.930 0.420 64.890 0.865 ;
      RECT 60.930 3.165 64.890 3.465 ;
      RECT 67.535 1.620 71.945 1.860 ;
      RECT 67.535 1.860 67.825 6.020 ;
      RECT 68.195 3.900 71.895 4.340 ;
      RECT 68.770 2.095 69.470 3.650 ;
      RECT 70.620 2.095 71.320 3.650 ;
      RECT 75.215 1.605 77.775 1.860 ;
      RECT 75.875 3.890 77.725 12.180 ;
      RECT 76.450 2.095 77.150 3.650 ;
      RECT 80.920 1.620 83.535 1.860 ;
      RECT 80.920 1.860 81.320 3.890 ;
      RECT 80.920 3.890 83.485 4.130 ;
      RECT 82.210 2.095 82.910 3.650 ;
      RECT 86.680 2.675 87.080 3.890 ;
      RECT 86.680 3.890 89.245 4.130 ;
      RECT 86.735 2.530 87.025 2.675 ;
      RECT 87.345 1.620 90.110 1.860 ;
      RECT 87.970 2.095 88.670 3.650 ;
      RECT 92.200 0.420 93.160 0.865 ;
      RECT 92.200 2.875 93.160 3.175 ;
    LAYER Metal2 ;
      RECT 2.545 1.565 3.365 1.855 ;
      RECT 2.915 2.095 8.305 3.650 ;
      RECT 8.675 2.095 14.065 3.650 ;
      RECT 8.770 3.865 9.470 4.155 ;
      RECT 8.770 4.685 9.470 4.975 ;
      RECT 8.975 4.155 9.265 4.685 ;
      RECT 14.435 2.095 20.200 3.650 ;
      RECT 16.450 1.595 17.150 1.885 ;
      RECT 16.655 1.115 16.945 1.595 ;
      RECT 23.185 1.565 24.825 1.855 ;
      RECT 23.555 2.095 38.545 3.650 ;
      RECT 26.055 4.005 27.695 4.295 ;
      RECT 30.865 1.565 32.505 1.855 ;
      RECT 31.330 3.975 32.030 4.265 ;
      RECT 31.330 5.525 32.030 5.815 ;
      RECT 31.535 4.265 31.825 5.525 ;
      RECT 33.735 4.005 35.375 4.295 ;
      RECT 38.915 2.095 53.905 3.650 ;
      RECT 42.850 4.685 43.550 4.975 ;
      RECT 43.055 4.480 43.345 4.685 ;
      RECT 43.055 4.975 43.345 5.180 ;
      RECT 45.730 4.685 46.430 4.975 ;
      RECT 45.935 4.480 46.225 4.685 ;
      RECT 45.935 4.975 46.225 5.180 ;
      RECT 46.690 3.975 47.390 4.265 ;
      RECT 46.690 6.365 47.390 6.655 ;
      RECT 46.895 4.265 47.185 6.365 ;
      RECT 54.275 2.095 64.890 3.650 ;
      RECT 58.210 1.595 58.910 1.885 ;
      RECT 58.415 1.115 58.705 1.595 ;
      RECT 67.330 5.525 68.030 5.815 ;
      RECT 67.535 5.320 67.825 5.525 ;
      RECT 67.535 5.815 67.825 6.020 ;
      RECT 68.195 2.095 71.895 3.650 ;
      RECT 68.290 3.975 68.990 4.265 ;
      RECT 68.290 5.525 68.990 5.815 ;
      RECT 68.495 4.265 68.785 5.525 ;
      RECT 69.250 6.365 69.950 6.655 ;
      RECT 69.455 3.650 69.745 6.365 ;
      RECT 75.505 1.565 76.325 1.855 ;
      RECT 75.875 2.095 81.265 3.650 ;
      RECT 81.635 2.095 87.025 3.650 ;
      RECT 81.730 3.865 82.430 4.155 ;
      RECT 81.730 4.685 82.430 4.975 ;
      RECT 81.935 4.155 82.225 4.685 ;
      RECT 87.395 2.095 93.160 3.650 ;
      RECT 89.410 1.595 90.110 1.885 ;
      RECT 89.615 1.115 89.905 1.595 ;
    LAYER Metal3 ;
      RECT 8.770 4.640 43.550 5.020 ;
      RECT 31.330 5.480 68.990 5.860 ;
      RECT 45.730 4.640 82.430 5.020 ;
      RECT 46.690 6.320 69.950 6.700 ;
  END
END cml_and2_x2

END LIBRARY
