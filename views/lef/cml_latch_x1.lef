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
        RECT 42.575 0.300 42.865 1.855 ;
    END
  END D_P
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 48.335 0.300 48.625 1.855 ;
    END
  END D_N
  PIN CK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.255 0.300 2.545 1.855 ;
    END
  END CK_P
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.415 0.300 22.705 1.855 ;
    END
  END CK_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 51.215 3.895 51.505 6.500 ;
    END
  END Q_P
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 45.455 3.895 45.745 6.500 ;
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
      RECT 43.235 3.890 45.745 4.145 ;
      RECT 43.235 4.145 45.085 9.660 ;
      RECT 43.810 2.095 44.510 3.650 ;
      RECT 48.335 1.605 50.895 1.860 ;
      RECT 48.940 9.660 50.900 9.960 ;
      RECT 48.940 11.880 50.900 12.180 ;
      RECT 48.995 3.890 51.505 4.145 ;
      RECT 48.995 4.145 50.845 9.660 ;
      RECT 49.570 2.095 50.270 3.650 ;
      RECT 54.040 2.675 54.440 3.890 ;
      RECT 54.040 3.890 56.605 4.130 ;
      RECT 54.095 2.530 54.385 2.675 ;
      RECT 54.705 1.620 57.265 1.860 ;
      RECT 55.330 2.095 56.030 3.650 ;
      RECT 56.975 1.860 57.265 5.180 ;
      RECT 59.855 1.620 62.415 1.860 ;
      RECT 59.855 1.860 60.145 6.020 ;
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
      RECT 75.695 1.860 75.985 7.700 ;
      RECT 76.355 3.890 78.205 4.130 ;
      RECT 76.930 2.095 77.630 3.650 ;
      RECT 81.455 1.620 84.015 1.860 ;
      RECT 81.455 1.860 81.745 6.860 ;
      RECT 82.115 3.890 83.965 4.130 ;
      RECT 82.690 2.095 83.390 3.650 ;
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
      RECT 43.235 2.095 54.385 3.650 ;
      RECT 43.330 3.865 44.030 4.155 ;
      RECT 43.330 6.365 44.030 6.655 ;
      RECT 43.535 4.155 43.825 6.365 ;
      RECT 44.635 3.895 45.455 4.185 ;
      RECT 48.625 1.565 49.445 1.855 ;
      RECT 49.090 3.865 49.790 4.155 ;
      RECT 49.090 7.205 49.790 7.495 ;
      RECT 49.295 4.155 49.585 7.205 ;
      RECT 50.395 3.895 51.215 4.185 ;
      RECT 54.755 2.095 65.905 3.650 ;
      RECT 56.770 4.685 57.470 4.975 ;
      RECT 56.975 4.480 57.265 4.685 ;
      RECT 56.975 4.975 57.265 5.180 ;
      RECT 59.650 5.525 60.350 5.815 ;
      RECT 59.855 5.320 60.145 5.525 ;
      RECT 59.855 5.815 60.145 6.020 ;
      RECT 60.610 3.865 61.310 4.155 ;
      RECT 60.610 4.685 61.310 4.975 ;
      RECT 60.815 4.155 61.105 4.685 ;
      RECT 66.275 2.095 73.040 3.650 ;
      RECT 68.290 1.595 68.990 1.885 ;
      RECT 68.495 1.115 68.785 1.595 ;
      RECT 75.490 7.205 76.190 7.495 ;
      RECT 75.695 7.000 75.985 7.205 ;
      RECT 75.695 7.495 75.985 7.700 ;
      RECT 76.355 2.095 83.965 3.650 ;
      RECT 76.450 3.865 77.150 4.155 ;
      RECT 76.450 6.365 77.150 6.655 ;
      RECT 76.655 4.155 76.945 6.365 ;
      RECT 77.410 4.685 78.110 4.975 ;
      RECT 77.615 3.650 77.905 4.685 ;
      RECT 81.250 6.365 81.950 6.655 ;
      RECT 81.455 6.160 81.745 6.365 ;
      RECT 81.455 6.655 81.745 6.860 ;
      RECT 82.210 3.865 82.910 4.155 ;
      RECT 82.210 7.205 82.910 7.495 ;
      RECT 82.415 4.155 82.705 7.205 ;
    LAYER Metal3 ;
      RECT 8.770 4.640 57.470 5.020 ;
      RECT 28.930 5.480 60.350 5.860 ;
      RECT 43.330 6.320 81.950 6.700 ;
      RECT 49.090 7.160 82.910 7.540 ;
      RECT 60.610 4.640 78.110 5.020 ;
  END
END cml_latch_x1

END LIBRARY
