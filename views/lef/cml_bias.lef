# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_bias
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_bias 0 0 ;
  SIZE 62.880 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 62.880 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 62.880 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 62.880 0.420 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 2.255 1.620 4.815 1.860 ;
      RECT 2.255 1.860 2.545 12.180 ;
      RECT 2.915 3.890 4.765 12.180 ;
      RECT 3.490 2.095 4.190 3.650 ;
      RECT 7.960 2.880 8.360 4.130 ;
      RECT 8.015 2.735 8.305 2.880 ;
      RECT 8.360 3.890 10.525 4.130 ;
      RECT 8.625 1.620 11.185 1.860 ;
      RECT 9.250 2.095 9.950 3.650 ;
      RECT 10.895 1.860 11.185 4.765 ;
      RECT 13.720 1.620 16.655 1.860 ;
      RECT 13.720 1.860 14.120 3.890 ;
      RECT 13.720 3.890 16.285 4.130 ;
      RECT 15.010 2.095 15.710 3.650 ;
      RECT 16.655 1.595 16.945 1.885 ;
      RECT 19.240 0.420 21.200 0.865 ;
      RECT 19.240 3.170 21.200 3.470 ;
      RECT 23.855 1.620 26.415 1.860 ;
      RECT 23.855 1.860 24.145 5.185 ;
      RECT 24.515 3.890 24.815 4.130 ;
      RECT 24.815 3.865 25.105 4.155 ;
      RECT 25.090 2.095 25.790 3.650 ;
      RECT 25.105 3.890 26.365 4.130 ;
      RECT 25.295 0.420 25.585 0.945 ;
      RECT 29.615 1.620 32.175 1.860 ;
      RECT 29.615 1.860 29.905 6.025 ;
      RECT 30.275 3.890 30.575 4.130 ;
      RECT 30.575 3.865 30.865 4.155 ;
      RECT 30.850 2.095 31.550 3.650 ;
      RECT 30.865 3.890 32.125 4.130 ;
      RECT 31.055 0.420 31.345 0.945 ;
      RECT 31.425 11.630 32.430 11.930 ;
      RECT 31.970 7.170 32.430 7.470 ;
      RECT 35.375 1.620 35.665 6.025 ;
      RECT 35.665 1.620 50.885 1.860 ;
      RECT 36.035 3.900 50.835 4.340 ;
      RECT 36.610 2.095 37.310 3.650 ;
      RECT 38.460 2.095 39.160 3.650 ;
      RECT 40.310 2.095 41.010 3.650 ;
      RECT 42.160 2.095 42.860 3.650 ;
      RECT 42.660 11.630 43.665 11.930 ;
      RECT 43.205 7.720 43.665 8.020 ;
      RECT 44.010 2.095 44.710 3.650 ;
      RECT 45.860 2.095 46.560 3.650 ;
      RECT 47.710 2.095 48.410 3.650 ;
      RECT 49.560 2.095 50.260 3.650 ;
      RECT 53.790 0.420 54.750 0.865 ;
      RECT 53.790 2.125 54.750 2.425 ;
      RECT 57.455 1.620 60.015 1.860 ;
      RECT 57.455 1.860 57.745 4.765 ;
      RECT 58.115 3.890 59.965 8.820 ;
      RECT 58.415 3.865 58.705 3.890 ;
      RECT 58.690 2.095 59.390 3.650 ;
      RECT 58.810 8.820 59.270 9.120 ;
      RECT 58.810 11.880 59.270 12.180 ;
    LAYER Metal2 ;
      RECT 2.915 2.095 8.305 3.650 ;
      RECT 8.675 2.095 14.065 3.650 ;
      RECT 10.895 1.115 11.185 2.095 ;
      RECT 10.895 4.370 11.185 4.870 ;
      RECT 14.435 2.095 21.200 3.650 ;
      RECT 16.655 1.115 16.945 1.885 ;
      RECT 23.855 4.790 24.145 5.290 ;
      RECT 24.515 2.095 26.365 3.650 ;
      RECT 24.815 3.865 25.105 5.605 ;
      RECT 25.295 0.655 25.585 2.095 ;
      RECT 29.615 5.630 29.905 6.130 ;
      RECT 30.275 2.095 32.125 3.650 ;
      RECT 30.575 3.865 30.865 6.025 ;
      RECT 31.055 0.655 31.345 2.095 ;
      RECT 31.425 5.315 31.715 11.925 ;
      RECT 32.055 5.735 32.345 7.465 ;
      RECT 35.375 5.630 35.665 6.130 ;
      RECT 36.035 2.095 54.750 3.650 ;
      RECT 36.335 3.975 36.625 5.185 ;
      RECT 42.660 5.315 42.950 11.925 ;
      RECT 43.290 4.895 43.580 8.015 ;
      RECT 57.455 4.370 57.745 4.870 ;
      RECT 58.115 2.095 59.965 3.650 ;
      RECT 58.415 3.865 58.705 4.765 ;
      RECT 59.375 3.650 59.665 5.605 ;
    LAYER Metal3 ;
      RECT 10.895 4.520 58.705 4.720 ;
      RECT 23.855 4.940 43.580 5.140 ;
      RECT 24.815 5.360 59.665 5.560 ;
      RECT 29.615 5.780 35.665 5.980 ;
  END
END cml_bias

END LIBRARY
