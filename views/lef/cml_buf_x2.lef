# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_buf_x2 0 0 ;
  SIZE 36.960 BY 12.600 ;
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
        RECT 9.935 0.300 10.225 1.855 ;
    END
  END A_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 14.735 4.005 15.025 6.500 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.055 4.005 7.345 6.500 ;
    END
  END Z_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 36.960 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 36.960 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 36.960 0.420 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 2.255 1.605 6.665 1.860 ;
      RECT 2.785 9.665 6.745 9.965 ;
      RECT 2.785 11.880 6.745 12.180 ;
      RECT 2.915 3.900 7.345 4.340 ;
      RECT 2.915 4.340 6.615 9.665 ;
      RECT 3.490 2.095 4.190 3.650 ;
      RECT 5.340 2.095 6.040 3.650 ;
      RECT 9.935 1.605 14.345 1.860 ;
      RECT 10.465 9.665 14.425 9.965 ;
      RECT 10.465 11.880 14.425 12.180 ;
      RECT 10.595 3.900 15.025 4.340 ;
      RECT 10.595 4.340 14.295 9.665 ;
      RECT 11.170 2.095 11.870 3.650 ;
      RECT 13.020 2.095 13.720 3.650 ;
      RECT 17.560 1.620 17.960 3.900 ;
      RECT 17.560 3.900 21.975 4.340 ;
      RECT 17.960 1.620 22.025 1.860 ;
      RECT 18.850 2.095 19.550 3.650 ;
      RECT 20.700 2.095 21.400 3.650 ;
      RECT 25.240 2.675 25.640 4.340 ;
      RECT 25.295 2.530 25.585 2.675 ;
      RECT 25.640 3.900 29.655 4.340 ;
      RECT 25.905 1.620 30.590 1.860 ;
      RECT 26.530 2.095 27.230 3.650 ;
      RECT 28.380 2.095 29.080 3.650 ;
      RECT 32.610 0.420 36.570 0.865 ;
      RECT 32.610 3.165 36.570 3.465 ;
    LAYER Metal2 ;
      RECT 2.545 1.565 4.185 1.855 ;
      RECT 2.915 2.095 17.905 3.650 ;
      RECT 5.415 4.005 7.055 4.295 ;
      RECT 10.225 1.565 11.865 1.855 ;
      RECT 13.095 4.005 14.735 4.295 ;
      RECT 18.275 2.095 25.585 3.650 ;
      RECT 25.955 2.095 36.570 3.650 ;
      RECT 29.890 1.595 30.590 1.885 ;
      RECT 30.095 1.115 30.385 1.595 ;
  END
END cml_buf_x2

END LIBRARY
