VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO knot_fill_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN knot_fill_4 0 0 ;
  SIZE 1.920 BY 8.820 ;
  SYMMETRY X Y ;
  SITE KnotSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 8.600 1.920 9.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
END knot_fill_4

END LIBRARY
