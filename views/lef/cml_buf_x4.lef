# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_buf_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_buf_x4 0 0 ;
  SIZE 56.640 BY 12.600 ;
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
        RECT 13.775 0.300 14.065 1.855 ;
    END
  END A_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.415 4.005 22.705 6.500 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.895 4.005 11.185 6.500 ;
    END
  END Z_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 56.640 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 56.640 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 56.640 0.420 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 2.255 1.605 10.365 1.860 ;
      RECT 2.635 9.665 10.595 9.965 ;
      RECT 2.635 11.880 10.595 12.180 ;
      RECT 2.915 3.900 11.185 4.340 ;
      RECT 2.915 4.340 10.315 9.665 ;
      RECT 3.490 2.095 4.190 3.650 ;
      RECT 5.340 2.095 6.040 3.650 ;
      RECT 7.190 2.095 7.890 3.650 ;
      RECT 9.040 2.095 9.740 3.650 ;
      RECT 13.775 1.605 21.885 1.860 ;
      RECT 14.155 9.665 22.115 9.965 ;
      RECT 14.155 11.880 22.115 12.180 ;
      RECT 14.435 3.900 22.705 4.340 ;
      RECT 14.435 4.340 21.835 9.665 ;
      RECT 15.010 2.095 15.710 3.650 ;
      RECT 16.860 2.095 17.560 3.650 ;
      RECT 18.710 2.095 19.410 3.650 ;
      RECT 20.560 2.095 21.260 3.650 ;
      RECT 25.240 1.620 25.640 4.340 ;
      RECT 25.640 1.620 33.405 1.860 ;
      RECT 25.640 3.900 33.355 4.340 ;
      RECT 26.530 2.095 27.230 3.650 ;
      RECT 28.380 2.095 29.080 3.650 ;
      RECT 30.230 2.095 30.930 3.650 ;
      RECT 32.080 2.095 32.780 3.650 ;
      RECT 36.760 2.675 37.160 4.340 ;
      RECT 36.815 2.530 37.105 2.675 ;
      RECT 37.160 3.900 44.875 4.340 ;
      RECT 37.425 1.620 45.950 1.860 ;
      RECT 38.050 2.095 38.750 3.650 ;
      RECT 39.900 2.095 40.600 3.650 ;
      RECT 41.750 2.095 42.450 3.650 ;
      RECT 43.600 2.095 44.300 3.650 ;
      RECT 47.830 0.420 55.790 0.865 ;
      RECT 47.830 3.165 55.790 3.465 ;
    LAYER Metal2 ;
      RECT 2.545 1.565 5.825 1.855 ;
      RECT 2.915 2.095 25.585 3.650 ;
      RECT 7.615 4.005 10.895 4.295 ;
      RECT 14.065 1.565 17.345 1.855 ;
      RECT 19.135 4.005 22.415 4.295 ;
      RECT 25.955 2.095 37.105 3.650 ;
      RECT 37.475 2.095 55.790 3.650 ;
      RECT 45.250 1.595 45.950 1.885 ;
      RECT 45.455 1.115 45.745 1.595 ;
  END
END cml_buf_x4

END LIBRARY
