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
        RECT 8.015 0.300 8.305 1.885 ;
    END
  END A_P
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.775 0.300 14.065 1.885 ;
    END
  END A_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 44.015 3.865 44.305 6.500 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 64.175 3.865 64.465 6.500 ;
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
      RECT 2.255 1.860 2.545 12.180 ;
      RECT 2.860 9.660 4.820 9.960 ;
      RECT 2.860 11.880 4.820 12.180 ;
      RECT 2.915 3.890 4.765 9.660 ;
      RECT 3.215 3.865 3.505 3.890 ;
      RECT 3.490 2.095 4.190 3.650 ;
      RECT 7.960 2.880 8.360 4.130 ;
      RECT 8.015 1.595 8.305 1.885 ;
      RECT 8.015 2.735 8.305 2.880 ;
      RECT 8.305 1.620 10.575 1.860 ;
      RECT 8.360 3.890 10.525 4.130 ;
      RECT 9.250 2.095 9.950 3.650 ;
      RECT 13.775 1.595 14.065 1.885 ;
      RECT 14.065 1.620 16.335 1.860 ;
      RECT 14.435 3.890 14.735 4.130 ;
      RECT 14.735 3.865 15.025 4.155 ;
      RECT 15.010 2.095 15.710 3.650 ;
      RECT 15.025 3.890 16.285 4.130 ;
      RECT 19.535 1.620 22.095 1.860 ;
      RECT 19.535 1.860 19.825 12.180 ;
      RECT 20.140 9.660 22.100 9.960 ;
      RECT 20.140 11.880 22.100 12.180 ;
      RECT 20.195 3.890 22.045 9.660 ;
      RECT 20.495 3.865 20.785 3.890 ;
      RECT 20.770 2.095 21.470 3.650 ;
      RECT 25.905 1.620 28.175 1.860 ;
      RECT 25.955 3.890 26.255 4.130 ;
      RECT 26.255 3.865 26.545 4.155 ;
      RECT 26.530 2.095 27.230 3.650 ;
      RECT 26.545 3.890 27.805 4.130 ;
      RECT 28.175 1.595 28.465 1.885 ;
      RECT 30.760 0.420 32.720 0.865 ;
      RECT 30.760 3.170 32.720 3.470 ;
      RECT 35.375 1.620 37.935 1.860 ;
      RECT 35.375 1.860 35.665 6.025 ;
      RECT 36.035 3.890 37.885 12.180 ;
      RECT 36.610 2.095 37.310 3.650 ;
      RECT 41.080 1.620 43.695 1.860 ;
      RECT 41.080 1.860 41.480 3.890 ;
      RECT 41.080 3.890 44.015 4.130 ;
      RECT 42.370 2.095 43.070 3.650 ;
      RECT 44.015 3.865 44.305 4.155 ;
      RECT 46.840 2.880 47.240 4.130 ;
      RECT 46.895 2.735 47.185 2.880 ;
      RECT 47.240 3.890 49.405 4.130 ;
      RECT 47.505 1.620 49.775 1.860 ;
      RECT 48.130 2.095 48.830 3.650 ;
      RECT 49.775 1.595 50.065 1.885 ;
      RECT 52.360 0.420 52.820 0.865 ;
      RECT 52.360 3.000 52.820 3.300 ;
      RECT 55.535 1.620 58.095 1.860 ;
      RECT 55.535 1.860 55.825 4.765 ;
      RECT 56.195 3.890 58.045 12.180 ;
      RECT 56.770 2.095 57.470 3.650 ;
      RECT 61.240 1.620 63.855 1.860 ;
      RECT 61.240 1.860 61.640 3.890 ;
      RECT 61.240 3.890 64.175 4.130 ;
      RECT 62.530 2.095 63.230 3.650 ;
      RECT 64.175 3.865 64.465 4.155 ;
      RECT 67.000 2.880 67.400 4.130 ;
      RECT 67.055 2.735 67.345 2.880 ;
      RECT 67.400 3.890 69.565 4.130 ;
      RECT 67.665 1.620 69.935 1.860 ;
      RECT 68.290 2.095 68.990 3.650 ;
      RECT 69.935 1.595 70.225 1.885 ;
      RECT 72.520 0.420 72.980 0.865 ;
      RECT 72.520 3.000 72.980 3.300 ;
    LAYER Metal2 ;
      RECT 2.915 2.095 8.305 3.650 ;
      RECT 3.215 3.865 3.505 4.765 ;
      RECT 8.675 2.095 16.285 3.650 ;
      RECT 9.935 3.650 10.225 5.185 ;
      RECT 14.735 3.865 15.025 5.605 ;
      RECT 20.195 2.095 22.045 3.650 ;
      RECT 20.495 3.865 20.785 6.025 ;
      RECT 21.455 3.650 21.745 5.605 ;
      RECT 25.955 2.095 32.720 3.650 ;
      RECT 26.255 3.865 26.545 5.185 ;
      RECT 28.175 1.115 28.465 1.885 ;
      RECT 35.375 5.630 35.665 6.130 ;
      RECT 36.035 2.095 41.425 3.650 ;
      RECT 41.795 2.095 47.185 3.650 ;
      RECT 47.555 2.095 52.820 3.650 ;
      RECT 49.775 1.115 50.065 1.885 ;
      RECT 55.535 4.370 55.825 4.870 ;
      RECT 56.195 2.095 61.585 3.650 ;
      RECT 61.955 2.095 67.345 3.650 ;
      RECT 67.715 2.095 72.980 3.650 ;
      RECT 69.935 1.115 70.225 1.885 ;
    LAYER Metal3 ;
      RECT 3.215 4.520 55.825 4.720 ;
      RECT 9.935 4.940 26.545 5.140 ;
      RECT 14.735 5.360 21.745 5.560 ;
      RECT 20.495 5.780 35.665 5.980 ;
  END
END ecl_buf_x1

END LIBRARY
