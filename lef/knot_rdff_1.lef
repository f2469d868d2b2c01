VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO knot_rdff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN knot_rdff_1 0 0 ;
  SIZE 15.360 BY 8.820 ;
  SYMMETRY X Y ;
  SITE KnotSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 3.375 4.475 3.825 4.685 ;
      RECT 3.435 0.420 3.765 0.700 ;
      RECT 3.435 8.070 3.765 8.350 ;
      RECT 3.455 4.475 3.745 4.685 ;
      RECT 3.495 0.415 3.705 0.705 ;
      RECT 3.495 8.065 3.705 8.355 ;
      LAYER Metal2 ;
      RECT 3.500 0.415 3.700 8.355 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 0.575 2.615 0.865 2.825 ;
      RECT 0.575 2.615 2.305 2.825 ;
      RECT 0.575 6.915 0.865 7.125 ;
      RECT 0.575 6.915 3.265 7.125 ;
      RECT 2.015 2.225 6.145 2.435 ;
      RECT 2.975 6.915 7.585 7.125 ;
      LAYER Metal2 ;
      RECT 0.620 2.575 0.820 7.165 ;
    END
  END CLK
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 6.335 4.865 10.465 5.075 ;
      RECT 10.175 4.865 13.825 5.075 ;
    END
  END SLEEP
  PIN Q
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 13.455 4.475 13.905 4.685 ;
      RECT 13.535 4.475 13.825 4.685 ;
      RECT 13.575 0.755 13.785 1.045 ;
      RECT 13.575 7.385 13.785 7.675 ;
      RECT 13.600 0.430 13.760 1.030 ;
      RECT 13.600 0.430 13.760 1.030 ;
      RECT 13.600 7.400 13.760 8.340 ;
      RECT 13.600 7.400 13.760 8.340 ;
      LAYER Metal2 ;
      RECT 13.580 0.755 13.780 7.675 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 8.600 15.360 9.040 ;
      RECT 1.035 8.070 1.365 8.350 ;
      RECT 1.120 7.400 1.280 8.340 ;
      RECT 1.120 8.210 1.280 8.820 ;
      RECT 4.480 7.400 4.640 8.340 ;
      RECT 4.480 8.210 4.640 8.820 ;
      RECT 8.775 5.645 8.985 5.935 ;
      RECT 8.775 8.310 8.985 8.600 ;
      RECT 8.800 5.320 8.960 5.920 ;
      RECT 8.800 5.320 8.960 5.920 ;
      RECT 8.800 8.310 8.960 8.820 ;
      RECT 9.195 8.070 9.525 8.350 ;
      RECT 9.280 7.740 9.440 8.340 ;
      RECT 9.280 8.210 9.440 8.820 ;
      RECT 12.160 7.400 12.320 8.340 ;
      RECT 12.160 7.740 12.320 8.340 ;
      RECT 12.160 8.210 12.320 8.820 ;
      RECT 13.995 5.650 14.325 5.930 ;
      RECT 13.995 5.650 14.325 5.930 ;
      RECT 14.055 5.645 14.265 5.935 ;
      RECT 14.055 8.310 14.265 8.600 ;
      RECT 14.080 8.310 14.240 8.820 ;
      RECT 15.025 7.400 15.185 8.340 ;
      RECT 15.025 8.210 15.185 8.820 ;
      LAYER Metal2 ;
      RECT 8.780 5.645 8.980 8.600 ;
      RECT 14.060 5.645 14.260 8.600 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 -0.220 15.360 0.220 ;
      RECT 8.715 3.010 9.045 3.290 ;
      RECT 8.715 3.010 9.045 3.290 ;
      RECT 8.775 0.220 8.985 0.510 ;
      RECT 8.775 3.005 8.985 3.295 ;
      RECT 8.800 0.000 8.960 0.510 ;
      RECT 13.995 3.010 14.325 3.290 ;
      RECT 13.995 3.010 14.325 3.290 ;
      RECT 14.055 0.220 14.265 0.510 ;
      RECT 14.055 3.005 14.265 3.295 ;
      RECT 14.080 0.000 14.240 0.510 ;
      LAYER Metal2 ;
      RECT 8.780 0.220 8.980 3.295 ;
      RECT 14.060 0.220 14.260 3.295 ;
    END
  END VSS
  PIN VGND
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 1.035 0.420 1.365 0.700 ;
      RECT 1.050 1.630 15.255 1.930 ;
      RECT 1.120 0.430 1.280 1.030 ;
      RECT 1.120 0.900 1.280 1.780 ;
      RECT 4.480 0.430 4.640 1.030 ;
      RECT 4.480 0.900 4.640 1.780 ;
      RECT 9.195 0.420 9.525 0.700 ;
      RECT 9.280 0.560 9.440 1.780 ;
      RECT 12.075 0.420 12.405 0.700 ;
      RECT 12.160 0.430 12.320 1.030 ;
      RECT 12.160 0.560 12.320 1.780 ;
      RECT 15.025 0.430 15.185 1.030 ;
      RECT 15.025 0.900 15.185 1.780 ;
    END
  END VGND
  OBS
      LAYER Metal1 ;
      RECT 0.110 4.865 2.305 5.075 ;
      RECT 0.175 0.430 0.335 1.030 ;
      RECT 0.175 0.900 0.335 4.970 ;
      RECT 0.175 4.970 0.335 7.530 ;
      RECT 0.175 7.400 0.335 8.340 ;
      RECT 1.535 6.525 5.665 6.735 ;
      RECT 2.015 4.865 3.265 5.075 ;
      RECT 2.475 0.420 2.805 0.700 ;
      RECT 2.475 0.420 2.805 0.700 ;
      RECT 2.475 8.070 2.805 8.350 ;
      RECT 2.475 8.070 2.805 8.350 ;
      RECT 2.495 6.135 2.785 6.345 ;
      RECT 2.495 6.135 5.185 6.345 ;
      RECT 2.535 0.415 2.745 0.705 ;
      RECT 2.535 8.065 2.745 8.355 ;
      RECT 2.975 4.865 6.145 5.075 ;
      RECT 5.375 6.525 5.665 6.735 ;
      RECT 5.415 0.755 5.625 1.045 ;
      RECT 5.415 7.385 5.625 7.675 ;
      RECT 5.440 0.430 5.600 1.030 ;
      RECT 5.440 0.430 5.600 1.030 ;
      RECT 5.440 7.400 5.600 8.340 ;
      RECT 5.440 7.400 5.600 8.340 ;
      RECT 5.835 3.010 6.165 3.290 ;
      RECT 5.855 2.615 6.625 2.825 ;
      RECT 5.855 4.475 7.585 4.685 ;
      RECT 5.920 2.720 6.080 3.150 ;
      RECT 6.315 8.070 6.645 8.350 ;
      RECT 6.335 2.225 6.625 2.435 ;
      RECT 6.335 2.225 10.465 2.435 ;
      RECT 6.335 6.525 6.625 6.735 ;
      RECT 6.335 6.525 10.465 6.735 ;
      RECT 6.375 0.755 6.585 1.045 ;
      RECT 6.375 7.385 6.585 7.675 ;
      RECT 6.400 0.430 6.560 1.030 ;
      RECT 6.400 2.330 6.560 2.720 ;
      RECT 6.400 7.400 6.560 8.340 ;
      RECT 6.795 3.010 7.125 3.290 ;
      RECT 6.795 3.010 7.125 3.290 ;
      RECT 6.795 5.650 7.125 5.930 ;
      RECT 6.815 6.135 9.505 6.345 ;
      RECT 6.855 3.005 7.065 3.295 ;
      RECT 6.855 5.645 7.065 5.935 ;
      RECT 6.880 5.790 7.040 6.240 ;
      RECT 7.755 3.010 8.085 3.290 ;
      RECT 7.755 3.010 8.085 3.290 ;
      RECT 7.755 5.650 8.085 5.930 ;
      RECT 7.815 3.005 8.025 3.295 ;
      RECT 7.815 5.645 8.025 5.935 ;
      RECT 7.840 5.320 8.000 5.920 ;
      RECT 8.175 6.915 8.625 7.125 ;
      RECT 8.255 2.615 9.985 2.825 ;
      RECT 8.255 4.475 8.545 4.685 ;
      RECT 8.255 4.475 10.945 4.685 ;
      RECT 8.255 6.915 8.545 7.125 ;
      RECT 9.675 3.010 10.005 3.290 ;
      RECT 9.675 3.010 10.005 3.290 ;
      RECT 9.695 1.240 11.905 1.450 ;
      RECT 9.695 6.915 11.905 7.125 ;
      RECT 9.735 3.005 9.945 3.295 ;
      RECT 9.735 5.305 9.945 5.595 ;
      RECT 9.760 2.720 9.920 3.150 ;
      RECT 9.760 5.320 9.920 5.920 ;
      RECT 10.175 2.225 11.425 2.435 ;
      RECT 10.175 6.525 11.425 6.735 ;
      RECT 10.635 0.420 10.965 0.700 ;
      RECT 10.635 0.420 10.965 0.700 ;
      RECT 10.635 3.010 10.965 3.290 ;
      RECT 10.655 4.475 10.945 4.685 ;
      RECT 10.695 0.415 10.905 0.705 ;
      RECT 10.695 3.005 10.905 3.295 ;
      RECT 10.695 7.725 10.905 8.015 ;
      RECT 10.720 3.150 10.880 4.580 ;
      RECT 10.720 7.740 10.880 8.340 ;
      RECT 10.720 7.740 10.880 8.340 ;
      RECT 11.135 2.225 13.345 2.435 ;
      RECT 11.135 6.525 13.345 6.735 ;
      RECT 11.615 2.615 12.865 2.825 ;
      RECT 11.615 6.915 12.865 7.125 ;
      RECT 12.575 1.240 14.785 1.450 ;
      RECT 12.575 6.915 13.345 7.125 ;
      RECT 13.035 3.010 13.365 3.290 ;
      RECT 13.035 5.650 13.365 5.930 ;
      RECT 13.055 2.225 14.305 2.435 ;
      RECT 13.055 6.525 14.305 6.735 ;
      RECT 13.055 6.915 13.345 7.125 ;
      RECT 13.055 6.915 14.785 7.125 ;
      RECT 13.095 3.005 13.305 3.295 ;
      RECT 13.095 5.645 13.305 5.935 ;
      RECT 14.495 2.225 15.250 2.435 ;
      RECT 14.940 3.010 15.270 3.290 ;
      RECT 14.940 5.650 15.270 5.930 ;
      RECT 15.025 2.330 15.185 3.150 ;
      RECT 15.025 3.150 15.185 5.790 ;
      LAYER Metal2 ;
      RECT 2.540 0.415 2.740 8.355 ;
      RECT 5.420 0.755 5.620 7.675 ;
      RECT 6.380 0.755 6.580 7.675 ;
      RECT 6.860 3.005 7.060 5.935 ;
      RECT 7.820 3.005 8.020 5.935 ;
      RECT 8.300 4.435 8.500 7.165 ;
      RECT 9.740 3.005 9.940 5.595 ;
      RECT 10.700 0.415 10.900 3.295 ;
      RECT 10.700 4.435 10.900 8.015 ;
      RECT 13.100 3.005 13.300 7.165 ;
  END
END knot_rdff_1

END LIBRARY
