VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO knot_maj3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN knot_maj3_1 0 0 ;
  SIZE 5.760 BY 8.820 ;
  SYMMETRY X Y ;
  SITE KnotSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 0.575 6.135 1.825 6.345 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 2.015 6.135 4.225 6.345 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 2.895 5.355 3.345 5.565 ;
    END
  END C
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 5.220 6.915 5.670 7.125 ;
      RECT 5.425 0.430 5.585 1.030 ;
      RECT 5.425 0.900 5.585 7.020 ;
      RECT 5.425 7.020 5.585 7.530 ;
      RECT 5.425 7.400 5.585 8.340 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 8.600 5.760 9.040 ;
      RECT 1.120 7.400 1.280 8.340 ;
      RECT 1.120 7.400 1.280 8.340 ;
      RECT 1.120 8.210 1.280 8.820 ;
      RECT 4.480 7.400 4.640 8.340 ;
      RECT 4.480 7.400 4.640 8.340 ;
      RECT 4.480 8.210 4.640 8.820 ;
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
      RECT 0.110 6.525 3.745 6.735 ;
      RECT 0.110 6.915 3.745 7.125 ;
      RECT 0.175 0.430 0.335 1.030 ;
      RECT 0.175 0.900 0.335 6.630 ;
      RECT 0.175 7.020 0.335 7.530 ;
      RECT 0.175 7.400 0.335 8.340 ;
      RECT 2.495 5.745 2.785 5.955 ;
      RECT 2.495 5.745 5.185 5.955 ;
      RECT 2.535 0.755 2.745 1.045 ;
      RECT 2.535 7.385 2.745 7.675 ;
      RECT 2.560 0.430 2.720 1.030 ;
      RECT 2.560 0.430 2.720 1.030 ;
      RECT 2.560 7.400 2.720 8.340 ;
      RECT 2.560 7.400 2.720 8.340 ;
      RECT 3.455 6.525 3.745 6.735 ;
      RECT 3.495 0.755 3.705 1.045 ;
      RECT 3.520 0.430 3.680 1.030 ;
      RECT 3.520 0.430 3.680 1.030 ;
      RECT 3.520 7.020 3.680 7.530 ;
      RECT 3.520 7.400 3.680 8.340 ;
      RECT 3.520 7.400 3.680 8.340 ;
      LAYER Metal2 ;
      RECT 2.540 0.755 2.740 7.675 ;
      RECT 3.500 0.755 3.700 6.775 ;
  END
END knot_maj3_1

END LIBRARY
