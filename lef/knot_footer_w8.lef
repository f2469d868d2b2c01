VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO knot_footer_w8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN knot_footer_w8 0 0 ;
  SIZE 7.200 BY 8.820 ;
  SYMMETRY X Y ;
  SITE KnotSite ;
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 1.550 2.580 5.650 2.840 ;
    END
  END SLEEP
  PIN VGND
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 2.010 1.630 6.150 1.930 ;
      RECT 2.080 0.940 2.240 2.220 ;
      RECT 4.000 0.940 4.160 2.220 ;
      RECT 5.920 0.940 6.080 2.220 ;
    END
  END VGND
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 8.600 7.200 9.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 -0.220 7.200 0.220 ;
      RECT 0.255 0.000 0.415 0.600 ;
      RECT 0.255 0.480 0.415 1.080 ;
      RECT 1.120 0.000 1.280 1.080 ;
      RECT 1.120 0.825 1.280 1.425 ;
      RECT 3.040 0.000 3.200 1.080 ;
      RECT 3.040 0.825 3.200 1.425 ;
      RECT 4.960 0.000 5.120 1.080 ;
      RECT 4.960 0.825 5.120 1.425 ;
      RECT 6.785 0.000 6.945 0.600 ;
      RECT 6.785 0.480 6.945 1.080 ;
    END
  END VSS
END knot_footer_w8

END LIBRARY
