# idring template site: columns of 0.48 um, rows of 30 tracks of 0.42 um (idring/tech.py)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE idring_cml
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.480 BY 12.600 ;
END idring_cml

END LIBRARY
