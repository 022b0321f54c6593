# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_latch_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_latch_x1 0 0 ;
  SIZE 86.880 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN D_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 42.575 0.300 42.865 1.885 ;
    END
  END D_P
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 48.335 0.300 48.625 1.885 ;
    END
  END D_N
  PIN CK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.255 0.300 2.545 1.885 ;
    END
  END CK_P
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.415 0.300 22.705 1.885 ;
    END
  END CK_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 51.215 3.865 51.505 6.500 ;
    END
  END Q_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 45.455 3.865 45.745 6.500 ;
    END
  END Q_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 86.880 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 86.880 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 86.880 0.420 ;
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
      RECT 43.180 9.660 45.140 9.960 ;
      RECT 43.180 11.880 45.140 12.180 ;
      RECT 43.235 3.890 45.455 4.130 ;
      RECT 43.235 4.130 45.085 9.660 ;
      RECT 43.535 3.865 43.825 3.890 ;
      RECT 43.810 2.095 44.510 3.650 ;
      RECT 45.455 3.865 45.745 4.155 ;
      RECT 48.335 1.595 48.625 1.885 ;
      RECT 48.625 1.620 50.895 1.860 ;
      RECT 48.940 9.660 50.900 9.960 ;
      RECT 48.940 11.880 50.900 12.180 ;
      RECT 48.995 3.890 51.215 4.130 ;
      RECT 48.995 4.130 50.845 9.660 ;
      RECT 49.295 3.865 49.585 3.890 ;
      RECT 49.570 2.095 50.270 3.650 ;
      RECT 51.215 3.865 51.505 4.155 ;
      RECT 54.040 2.880 54.440 4.130 ;
      RECT 54.095 2.735 54.385 2.880 ;
      RECT 54.440 3.890 56.605 4.130 ;
      RECT 54.705 1.620 57.265 1.860 ;
      RECT 55.330 2.095 56.030 3.650 ;
      RECT 56.975 1.860 57.265 4.765 ;
      RECT 59.855 1.620 62.415 1.860 ;
      RECT 59.855 1.860 60.145 5.185 ;
      RECT 60.515 3.890 60.815 4.130 ;
      RECT 60.815 3.865 61.105 4.155 ;
      RECT 61.090 2.095 61.790 3.650 ;
      RECT 61.105 3.890 62.365 4.130 ;
      RECT 65.560 2.880 65.960 4.130 ;
      RECT 65.615 2.735 65.905 2.880 ;
      RECT 65.960 3.890 68.125 4.130 ;
      RECT 66.225 1.620 68.495 1.860 ;
      RECT 66.850 2.095 67.550 3.650 ;
      RECT 68.495 1.595 68.785 1.885 ;
      RECT 71.080 0.420 73.040 0.865 ;
      RECT 71.080 3.170 73.040 3.470 ;
      RECT 75.695 1.620 78.255 1.860 ;
      RECT 75.695 1.860 75.985 6.025 ;
      RECT 76.355 3.890 76.655 4.130 ;
      RECT 76.655 3.865 76.945 4.155 ;
      RECT 76.930 2.095 77.630 3.650 ;
      RECT 76.945 3.890 78.205 4.130 ;
      RECT 81.455 1.620 84.015 1.860 ;
      RECT 81.455 1.860 81.745 5.605 ;
      RECT 82.115 3.890 82.415 4.130 ;
      RECT 82.415 3.865 82.705 4.155 ;
      RECT 82.690 2.095 83.390 3.650 ;
      RECT 82.705 3.890 83.965 4.130 ;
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
      RECT 43.235 2.095 54.385 3.650 ;
      RECT 43.535 3.865 43.825 5.605 ;
      RECT 49.295 3.865 49.585 6.025 ;
      RECT 54.755 2.095 65.905 3.650 ;
      RECT 56.975 4.370 57.265 4.870 ;
      RECT 59.855 4.790 60.145 5.290 ;
      RECT 60.815 3.865 61.105 4.765 ;
      RECT 66.275 2.095 73.040 3.650 ;
      RECT 68.495 1.115 68.785 1.885 ;
      RECT 75.695 5.630 75.985 6.130 ;
      RECT 76.355 2.095 83.965 3.650 ;
      RECT 76.655 3.865 76.945 5.605 ;
      RECT 77.615 3.650 77.905 4.765 ;
      RECT 81.455 5.210 81.745 5.710 ;
      RECT 82.415 3.865 82.705 6.025 ;
    LAYER Metal3 ;
      RECT 8.975 4.520 57.265 4.720 ;
      RECT 29.135 4.940 60.145 5.140 ;
      RECT 43.535 5.360 81.745 5.560 ;
      RECT 49.295 5.780 82.705 5.980 ;
      RECT 60.815 4.520 77.905 4.720 ;
  END
END cml_latch_x1

END LIBRARY
