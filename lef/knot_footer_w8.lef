VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO knot_footer_w8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN knot_footer_w8 0 0 ;
  SIZE 7.200 BY 7.560 ;
  SYMMETRY X Y ;
  SITE KnotSite ;
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 1.550 2.160 5.650 2.420 ;
    END
  END SLEEP
  PIN VGND
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 2.080 0.530 2.240 1.810 ;
      RECT 4.000 0.530 4.160 1.810 ;
      RECT 5.920 0.530 6.080 1.810 ;
      RECT 2.010 1.630 6.150 1.930 ;
    END
  END VGND
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 7.340 7.200 7.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 -0.220 7.200 0.220 ;
      RECT 1.120 0.445 1.280 1.385 ;
      RECT 3.040 0.445 3.200 1.385 ;
      RECT 4.960 0.445 5.120 1.385 ;
      RECT 1.120 0.000 1.280 0.600 ;
      RECT 3.040 0.000 3.200 0.600 ;
      RECT 4.960 0.000 5.120 0.600 ;
      RECT 0.175 0.480 0.335 1.080 ;
      RECT 0.175 0.000 0.335 0.600 ;
      RECT 6.865 0.480 7.025 1.080 ;
      RECT 6.865 0.000 7.025 0.600 ;
    END
  END VSS
END knot_footer_w8

END LIBRARY
