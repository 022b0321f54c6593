# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_tie_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_tie_x1 0 0 ;
  SIZE 27.360 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.895 3.895 11.185 6.500 ;
    END
  END Z_P
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.135 3.895 5.425 6.500 ;
    END
  END Z_N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 27.360 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 27.360 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 27.360 0.420 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 2.255 1.620 4.815 1.860 ;
      RECT 2.255 1.860 2.545 12.180 ;
      RECT 2.860 9.660 4.820 9.960 ;
      RECT 2.860 11.880 4.820 12.180 ;
      RECT 2.915 3.890 5.425 4.145 ;
      RECT 2.915 4.145 4.765 9.660 ;
      RECT 3.490 2.095 4.190 3.650 ;
      RECT 8.015 1.620 10.575 1.860 ;
      RECT 8.015 1.860 8.305 5.180 ;
      RECT 8.025 10.820 11.175 11.120 ;
      RECT 8.025 11.880 11.175 12.180 ;
      RECT 8.675 3.890 11.185 4.145 ;
      RECT 8.675 4.145 10.525 10.820 ;
      RECT 9.250 2.095 9.950 3.650 ;
      RECT 13.720 1.620 16.335 1.860 ;
      RECT 13.720 1.860 14.120 3.890 ;
      RECT 13.720 3.890 16.285 4.130 ;
      RECT 15.010 2.095 15.710 3.650 ;
      RECT 19.480 2.675 19.880 3.890 ;
      RECT 19.480 3.890 22.045 4.130 ;
      RECT 19.535 2.530 19.825 2.675 ;
      RECT 20.145 1.620 22.910 1.860 ;
      RECT 20.770 2.095 21.470 3.650 ;
      RECT 25.000 0.420 26.960 0.865 ;
      RECT 25.000 3.170 26.960 3.470 ;
    LAYER Metal2 ;
      RECT 2.915 2.095 14.065 3.650 ;
      RECT 3.010 3.865 3.710 4.155 ;
      RECT 3.010 4.685 3.710 4.975 ;
      RECT 3.215 4.155 3.505 4.685 ;
      RECT 4.315 3.895 5.135 4.185 ;
      RECT 7.810 4.685 8.510 4.975 ;
      RECT 8.015 4.480 8.305 4.685 ;
      RECT 8.015 4.975 8.305 5.180 ;
      RECT 10.075 3.895 10.895 4.185 ;
      RECT 14.435 2.095 19.825 3.650 ;
      RECT 20.195 2.095 26.960 3.650 ;
      RECT 22.210 1.595 22.910 1.885 ;
      RECT 22.415 1.115 22.705 1.595 ;
    LAYER Metal3 ;
      RECT 3.010 4.640 8.510 5.020 ;
  END
END cml_tie_x1

END LIBRARY
