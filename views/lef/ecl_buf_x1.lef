# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ecl_buf_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ecl_buf_x1 0 0 ;
  SIZE 73.440 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.175 0.300 28.465 1.855 ;
    END
  END A_P
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 33.935 0.300 34.225 1.855 ;
    END
  END A_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 64.175 3.895 64.465 6.500 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.895 3.895 11.185 6.500 ;
    END
  END Z_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 73.440 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 73.440 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 73.440 0.420 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 2.255 1.620 4.815 1.860 ;
      RECT 2.255 1.860 2.545 5.180 ;
      RECT 2.915 3.890 4.765 12.180 ;
      RECT 3.490 2.095 4.190 3.650 ;
      RECT 7.960 1.620 10.575 1.860 ;
      RECT 7.960 1.860 8.360 3.890 ;
      RECT 7.960 3.890 8.675 4.130 ;
      RECT 8.675 3.890 11.185 4.145 ;
      RECT 9.250 2.095 9.950 3.650 ;
      RECT 13.720 2.675 14.120 3.890 ;
      RECT 13.720 3.890 16.285 4.130 ;
      RECT 13.775 2.530 14.065 2.675 ;
      RECT 14.385 1.620 17.150 1.860 ;
      RECT 15.010 2.095 15.710 3.650 ;
      RECT 19.240 0.420 19.700 0.865 ;
      RECT 19.240 3.000 19.700 3.300 ;
      RECT 22.415 1.620 24.975 1.860 ;
      RECT 22.415 1.860 22.705 12.180 ;
      RECT 23.020 9.660 24.980 9.960 ;
      RECT 23.020 11.880 24.980 12.180 ;
      RECT 23.075 3.890 24.925 9.660 ;
      RECT 23.650 2.095 24.350 3.650 ;
      RECT 28.120 2.675 28.520 3.890 ;
      RECT 28.120 3.890 30.685 4.130 ;
      RECT 28.175 1.605 30.735 1.860 ;
      RECT 28.175 2.530 28.465 2.675 ;
      RECT 29.410 2.095 30.110 3.650 ;
      RECT 33.935 1.605 36.495 1.860 ;
      RECT 34.595 3.890 36.445 4.130 ;
      RECT 35.170 2.095 35.870 3.650 ;
      RECT 39.695 1.620 42.255 1.860 ;
      RECT 39.695 1.860 39.985 12.180 ;
      RECT 40.300 9.660 42.260 9.960 ;
      RECT 40.300 11.880 42.260 12.180 ;
      RECT 40.355 3.890 42.205 9.660 ;
      RECT 40.930 2.095 41.630 3.650 ;
      RECT 46.065 1.620 48.830 1.860 ;
      RECT 46.115 3.890 47.965 4.130 ;
      RECT 46.690 2.095 47.390 3.650 ;
      RECT 50.920 0.420 52.880 0.865 ;
      RECT 50.920 3.170 52.880 3.470 ;
      RECT 55.535 1.620 58.095 1.860 ;
      RECT 55.535 1.860 55.825 6.860 ;
      RECT 56.195 3.890 58.045 12.180 ;
      RECT 56.770 2.095 57.470 3.650 ;
      RECT 61.240 1.620 63.855 1.860 ;
      RECT 61.240 1.860 61.640 3.890 ;
      RECT 61.240 3.890 61.955 4.130 ;
      RECT 61.955 3.890 64.465 4.145 ;
      RECT 62.530 2.095 63.230 3.650 ;
      RECT 67.000 2.675 67.400 3.890 ;
      RECT 67.000 3.890 69.565 4.130 ;
      RECT 67.055 2.530 67.345 2.675 ;
      RECT 67.665 1.620 70.430 1.860 ;
      RECT 68.290 2.095 68.990 3.650 ;
      RECT 72.520 0.420 72.980 0.865 ;
      RECT 72.520 3.000 72.980 3.300 ;
    LAYER Metal2 ;
      RECT 2.050 4.685 2.750 4.975 ;
      RECT 2.255 4.480 2.545 4.685 ;
      RECT 2.255 4.975 2.545 5.180 ;
      RECT 2.915 2.095 8.305 3.650 ;
      RECT 8.675 2.095 14.065 3.650 ;
      RECT 10.075 3.895 10.895 4.185 ;
      RECT 14.435 2.095 19.700 3.650 ;
      RECT 16.450 1.595 17.150 1.885 ;
      RECT 16.655 1.115 16.945 1.595 ;
      RECT 23.075 2.095 28.465 3.650 ;
      RECT 23.170 3.865 23.870 4.155 ;
      RECT 23.170 4.685 23.870 4.975 ;
      RECT 23.375 4.155 23.665 4.685 ;
      RECT 28.465 1.565 29.285 1.855 ;
      RECT 28.835 2.095 36.445 3.650 ;
      RECT 29.890 4.685 30.590 4.975 ;
      RECT 30.095 3.650 30.385 4.685 ;
      RECT 34.225 1.565 35.045 1.855 ;
      RECT 34.690 3.865 35.390 4.155 ;
      RECT 34.690 5.525 35.390 5.815 ;
      RECT 34.895 4.155 35.185 5.525 ;
      RECT 40.355 2.095 42.205 3.650 ;
      RECT 40.450 3.865 41.150 4.155 ;
      RECT 40.450 6.365 41.150 6.655 ;
      RECT 40.655 4.155 40.945 6.365 ;
      RECT 41.410 5.525 42.110 5.815 ;
      RECT 41.615 3.650 41.905 5.525 ;
      RECT 46.115 2.095 52.880 3.650 ;
      RECT 46.210 3.865 46.910 4.155 ;
      RECT 46.210 4.685 46.910 4.975 ;
      RECT 46.415 4.155 46.705 4.685 ;
      RECT 48.130 1.595 48.830 1.885 ;
      RECT 48.335 1.115 48.625 1.595 ;
      RECT 55.330 6.365 56.030 6.655 ;
      RECT 55.535 6.160 55.825 6.365 ;
      RECT 55.535 6.655 55.825 6.860 ;
      RECT 56.195 2.095 61.585 3.650 ;
      RECT 61.955 2.095 67.345 3.650 ;
      RECT 63.355 3.895 64.175 4.185 ;
      RECT 67.715 2.095 72.980 3.650 ;
      RECT 69.730 1.595 70.430 1.885 ;
      RECT 69.935 1.115 70.225 1.595 ;
    LAYER Metal3 ;
      RECT 2.050 4.640 23.870 5.020 ;
      RECT 29.890 4.640 46.910 5.020 ;
      RECT 34.690 5.480 42.110 5.860 ;
      RECT 40.450 6.320 56.030 6.700 ;
  END
END ecl_buf_x1

END LIBRARY
