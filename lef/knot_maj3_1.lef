VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO knot_maj3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN knot_maj3_1 0 0 ;
  SIZE 5.760 BY 7.560 ;
  SYMMETRY X Y ;
  SITE KnotSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 0.575 4.725 1.825 4.935 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 2.015 4.725 4.225 4.935 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 2.895 3.885 3.345 4.095 ;
    END
  END C
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 5.220 5.565 5.670 5.775 ;
      RECT 5.425 0.430 5.585 1.030 ;
      RECT 5.425 0.900 5.585 6.200 ;
      RECT 5.425 6.070 5.585 7.010 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 7.340 5.760 7.780 ;
      RECT 1.120 6.070 1.280 7.010 ;
      RECT 1.120 6.070 1.280 7.010 ;
      RECT 1.120 6.960 1.280 7.560 ;
      RECT 1.120 6.960 1.280 7.560 ;
      RECT 4.480 6.070 4.640 7.010 ;
      RECT 4.480 6.070 4.640 7.010 ;
      RECT 4.480 6.960 4.640 7.560 ;
      RECT 4.480 6.960 4.640 7.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 -0.220 5.760 0.220 ;
    END
  END VSS
  PIN VGND
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 1.050 1.630 4.710 1.930 ;
      RECT 1.120 0.430 1.280 1.030 ;
      RECT 1.120 0.430 1.280 1.030 ;
      RECT 1.120 0.900 1.280 1.780 ;
      RECT 4.480 0.430 4.640 1.030 ;
      RECT 4.480 0.430 4.640 1.030 ;
      RECT 4.480 0.900 4.640 1.780 ;
    END
  END VGND
  OBS
      LAYER Metal1 ;
      RECT 0.110 5.145 3.745 5.355 ;
      RECT 0.110 5.565 3.745 5.775 ;
      RECT 0.175 0.430 0.335 1.030 ;
      RECT 0.175 0.900 0.335 5.250 ;
      RECT 0.175 5.670 0.335 6.200 ;
      RECT 0.175 6.070 0.335 7.010 ;
      RECT 2.495 4.305 2.785 4.515 ;
      RECT 2.495 4.305 5.185 4.515 ;
      RECT 2.535 0.755 2.745 1.045 ;
      RECT 2.535 6.055 2.745 6.345 ;
      RECT 2.560 0.430 2.720 1.030 ;
      RECT 2.560 0.430 2.720 1.030 ;
      RECT 2.560 6.070 2.720 7.010 ;
      RECT 2.560 6.070 2.720 7.010 ;
      RECT 3.455 5.145 3.745 5.355 ;
      RECT 3.495 0.755 3.705 1.045 ;
      RECT 3.520 0.430 3.680 1.030 ;
      RECT 3.520 0.430 3.680 1.030 ;
      RECT 3.520 5.670 3.680 6.200 ;
      RECT 3.520 6.070 3.680 7.010 ;
      RECT 3.520 6.070 3.680 7.010 ;
      LAYER Metal2 ;
      RECT 2.540 0.755 2.740 1.045 ;
      RECT 2.540 0.755 2.740 6.345 ;
      RECT 2.540 4.265 2.740 4.555 ;
      RECT 2.540 6.055 2.740 6.345 ;
      RECT 3.500 0.755 3.700 1.045 ;
      RECT 3.500 0.755 3.700 5.395 ;
      RECT 3.500 5.105 3.700 5.395 ;
  END
END knot_maj3_1

END LIBRARY
