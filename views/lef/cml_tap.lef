# idring block LEF, generated from the cell's GDS (idring/views/lef.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_tap 0 0 ;
  SIZE 1.920 BY 12.600 ;
  SYMMETRY X ;
  SITE idring_cml ;
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.110 1.920 1.410 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.180 1.920 13.020 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.420 1.920 0.420 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.710 0.420 1.210 1.150 ;
  END
END cml_tap

END LIBRARY
