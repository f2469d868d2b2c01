VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO knot_tap_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN knot_tap_1 0 0 ;
  SIZE 1.440 BY 8.820 ;
  SYMMETRY X Y ;
  SITE KnotSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 8.600 1.440 9.040 ;
      RECT 0.640 7.330 0.800 8.270 ;
      RECT 0.640 8.220 0.800 8.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 -0.220 1.440 0.220 ;
      RECT 0.640 0.000 0.800 0.600 ;
      RECT 0.640 0.430 0.800 1.030 ;
    END
  END VSS
END knot_tap_1

END LIBRARY
