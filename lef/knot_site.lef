VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE KnotSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 8.820 ;
END KnotSite

END LIBRARY
