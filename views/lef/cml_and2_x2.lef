# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_and2_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_and2_x2 0 0 ;
  SIZE 95.520 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 43.535 0.300 43.825 1.885 ;
    END
  END A_P
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 51.215 0.300 51.505 1.885 ;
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
        RECT 22.895 0.300 23.185 1.885 ;
    END
  END B_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.015 3.975 56.305 6.500 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 48.335 3.975 48.625 6.500 ;
    END
  END Z_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 95.520 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 95.520 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 95.520 0.420 ;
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
      RECT 19.240 0.420 20.200 0.865 ;
      RECT 19.240 2.875 20.200 3.175 ;
      RECT 22.895 1.595 23.185 1.885 ;
      RECT 23.185 1.620 25.455 1.860 ;
      RECT 23.555 3.890 25.405 12.180 ;
      RECT 24.130 2.095 24.830 3.650 ;
      RECT 28.600 1.620 31.215 1.860 ;
      RECT 28.600 1.860 29.000 3.890 ;
      RECT 28.600 3.890 29.615 4.130 ;
      RECT 29.615 3.865 29.905 4.155 ;
      RECT 29.890 2.095 30.590 3.650 ;
      RECT 29.905 3.890 31.165 4.130 ;
      RECT 34.360 2.880 34.760 4.130 ;
      RECT 34.415 2.735 34.705 2.880 ;
      RECT 34.760 3.890 36.925 4.130 ;
      RECT 35.025 1.620 37.295 1.860 ;
      RECT 35.650 2.095 36.350 3.650 ;
      RECT 37.295 1.595 37.585 1.885 ;
      RECT 39.880 0.420 40.840 0.865 ;
      RECT 39.880 2.875 40.840 3.175 ;
      RECT 43.535 1.595 43.825 1.885 ;
      RECT 43.825 1.620 47.945 1.860 ;
      RECT 44.065 9.665 48.025 9.965 ;
      RECT 44.065 11.880 48.025 12.180 ;
      RECT 44.195 3.900 48.625 4.340 ;
      RECT 44.195 4.340 47.895 9.665 ;
      RECT 44.770 2.095 45.470 3.650 ;
      RECT 46.620 2.095 47.320 3.650 ;
      RECT 51.215 1.595 51.505 1.885 ;
      RECT 51.505 1.620 55.625 1.860 ;
      RECT 51.745 9.665 55.705 9.965 ;
      RECT 51.745 11.880 55.705 12.180 ;
      RECT 51.875 3.900 56.305 4.340 ;
      RECT 51.875 4.340 55.575 9.665 ;
      RECT 52.450 2.095 53.150 3.650 ;
      RECT 54.300 2.095 55.000 3.650 ;
      RECT 58.840 2.880 59.240 4.340 ;
      RECT 58.895 2.735 59.185 2.880 ;
      RECT 59.240 3.900 63.255 4.340 ;
      RECT 59.505 1.620 63.695 1.860 ;
      RECT 60.130 2.095 60.830 3.650 ;
      RECT 61.980 2.095 62.680 3.650 ;
      RECT 63.695 1.620 63.985 4.765 ;
      RECT 66.575 1.620 66.865 5.185 ;
      RECT 66.865 1.620 70.985 1.860 ;
      RECT 67.235 3.900 70.935 4.340 ;
      RECT 67.810 2.095 68.510 3.650 ;
      RECT 69.660 2.095 70.360 3.650 ;
      RECT 74.200 2.880 74.600 4.340 ;
      RECT 74.255 2.735 74.545 2.880 ;
      RECT 74.600 3.900 78.615 4.340 ;
      RECT 74.865 1.620 79.055 1.860 ;
      RECT 75.490 2.095 76.190 3.650 ;
      RECT 77.340 2.095 78.040 3.650 ;
      RECT 79.055 1.595 79.345 1.885 ;
      RECT 81.570 0.420 85.530 0.865 ;
      RECT 81.570 3.165 85.530 3.465 ;
      RECT 88.175 1.620 92.585 1.860 ;
      RECT 88.175 1.860 88.465 5.605 ;
      RECT 88.835 3.900 92.535 4.340 ;
      RECT 89.410 2.095 90.110 3.650 ;
      RECT 91.260 2.095 91.960 3.650 ;
    LAYER Metal2 ;
      RECT 2.915 2.095 8.305 3.650 ;
      RECT 8.675 2.095 14.065 3.650 ;
      RECT 8.975 3.865 9.265 4.765 ;
      RECT 14.435 2.095 20.200 3.650 ;
      RECT 16.655 1.115 16.945 1.885 ;
      RECT 23.555 2.095 28.945 3.650 ;
      RECT 29.315 2.095 34.705 3.650 ;
      RECT 29.615 3.865 29.905 5.185 ;
      RECT 35.075 2.095 40.840 3.650 ;
      RECT 37.295 1.115 37.585 1.885 ;
      RECT 44.195 2.095 59.185 3.650 ;
      RECT 52.175 3.975 52.465 5.605 ;
      RECT 59.555 2.095 74.545 3.650 ;
      RECT 63.695 4.370 63.985 4.870 ;
      RECT 66.575 4.790 66.865 5.290 ;
      RECT 67.535 3.975 67.825 4.765 ;
      RECT 74.915 2.095 85.530 3.650 ;
      RECT 79.055 1.115 79.345 1.885 ;
      RECT 88.175 5.210 88.465 5.710 ;
      RECT 88.835 2.095 92.535 3.650 ;
      RECT 89.135 3.975 89.425 5.605 ;
      RECT 90.095 3.650 90.385 4.765 ;
    LAYER Metal3 ;
      RECT 8.975 4.520 63.985 4.720 ;
      RECT 29.615 4.940 66.865 5.140 ;
      RECT 52.175 5.360 89.425 5.560 ;
      RECT 67.535 4.520 90.385 4.720 ;
  END
END cml_and2_x2

END LIBRARY
