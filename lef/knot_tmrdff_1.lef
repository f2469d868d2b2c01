VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO knot_tmrdff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN knot_tmrdff_1 0 0 ;
  SIZE 56.160 BY 8.820 ;
  SYMMETRY X Y ;
  SITE KnotSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 4.875 0.420 5.205 0.700 ;
      RECT 4.875 8.070 5.205 8.350 ;
      RECT 4.895 4.475 5.185 4.685 ;
      RECT 4.895 4.475 20.065 4.685 ;
      RECT 4.935 0.415 5.145 0.705 ;
      RECT 4.935 8.065 5.145 8.355 ;
      RECT 19.755 0.420 20.085 0.700 ;
      RECT 19.755 8.070 20.085 8.350 ;
      RECT 19.775 4.475 20.065 4.685 ;
      RECT 19.775 4.865 35.905 5.075 ;
      RECT 19.815 0.415 20.025 0.705 ;
      RECT 19.815 8.065 20.025 8.355 ;
      RECT 19.840 4.580 20.000 4.970 ;
      RECT 35.595 0.420 35.925 0.700 ;
      RECT 35.595 8.070 35.925 8.350 ;
      RECT 35.615 4.865 35.905 5.075 ;
      RECT 35.655 0.415 35.865 0.705 ;
      RECT 35.655 8.065 35.865 8.355 ;
      LAYER Metal2 ;
      RECT 4.940 0.415 5.140 8.355 ;
      RECT 19.820 0.415 20.020 8.355 ;
      RECT 35.660 0.415 35.860 8.355 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 2.015 5.645 3.745 5.855 ;
      RECT 3.455 5.645 4.705 5.855 ;
      RECT 4.415 5.645 7.585 5.855 ;
      RECT 7.295 4.865 9.505 5.075 ;
      RECT 9.215 4.865 17.185 5.075 ;
      RECT 16.895 5.645 18.625 5.855 ;
      RECT 18.335 5.645 19.585 5.855 ;
      RECT 19.295 5.645 22.465 5.855 ;
      RECT 22.175 4.475 24.385 4.685 ;
      RECT 24.095 4.475 33.025 4.685 ;
      RECT 32.735 5.645 34.465 5.855 ;
      RECT 34.175 5.645 35.425 5.855 ;
      RECT 35.135 5.645 38.305 5.855 ;
      RECT 38.015 4.865 40.225 5.075 ;
    END
  END CLK
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 8.255 4.085 12.385 4.295 ;
      RECT 12.095 4.085 12.385 4.295 ;
      RECT 12.095 4.085 14.305 4.295 ;
      RECT 12.095 6.525 12.385 6.735 ;
      RECT 12.095 6.525 14.305 6.735 ;
      RECT 14.015 4.085 23.425 4.295 ;
      RECT 23.135 4.085 27.265 4.295 ;
      RECT 26.975 5.255 39.265 5.465 ;
      RECT 38.975 4.475 43.105 4.685 ;
      LAYER Metal2 ;
      RECT 12.140 4.045 12.340 6.775 ;
    END
  END SLEEP
  PIN Q
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 52.815 6.915 53.265 7.125 ;
      RECT 52.895 6.915 53.185 7.125 ;
      RECT 52.935 0.755 53.145 1.045 ;
      RECT 52.960 0.430 53.120 1.030 ;
      RECT 52.960 0.430 53.120 1.030 ;
      RECT 52.960 7.020 53.120 7.530 ;
      RECT 52.960 7.400 53.120 8.340 ;
      RECT 52.960 7.400 53.120 8.340 ;
      LAYER Metal2 ;
      RECT 52.940 0.755 53.140 7.165 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 8.600 56.160 9.040 ;
      RECT 0.640 7.330 0.800 8.270 ;
      RECT 0.640 8.220 0.800 8.820 ;
      RECT 2.475 8.070 2.805 8.350 ;
      RECT 2.560 7.400 2.720 8.340 ;
      RECT 2.560 8.210 2.720 8.820 ;
      RECT 5.920 7.400 6.080 8.340 ;
      RECT 5.920 8.210 6.080 8.820 ;
      RECT 10.635 8.070 10.965 8.350 ;
      RECT 10.695 5.645 10.905 5.935 ;
      RECT 10.695 8.310 10.905 8.600 ;
      RECT 10.720 5.320 10.880 5.920 ;
      RECT 10.720 5.320 10.880 5.920 ;
      RECT 10.720 8.210 10.880 8.820 ;
      RECT 10.720 8.310 10.880 8.820 ;
      RECT 12.640 7.740 12.800 8.340 ;
      RECT 12.640 8.210 12.800 8.820 ;
      RECT 14.475 5.650 14.805 5.930 ;
      RECT 14.475 5.650 14.805 5.930 ;
      RECT 14.535 5.645 14.745 5.935 ;
      RECT 14.535 8.310 14.745 8.600 ;
      RECT 14.560 8.310 14.720 8.820 ;
      RECT 15.520 7.740 15.680 8.340 ;
      RECT 15.520 8.210 15.680 8.820 ;
      RECT 17.355 8.070 17.685 8.350 ;
      RECT 17.440 7.400 17.600 8.340 ;
      RECT 17.440 8.210 17.600 8.820 ;
      RECT 20.800 7.400 20.960 8.340 ;
      RECT 20.800 8.210 20.960 8.820 ;
      RECT 25.515 8.070 25.845 8.350 ;
      RECT 25.575 5.645 25.785 5.935 ;
      RECT 25.575 8.310 25.785 8.600 ;
      RECT 25.600 5.320 25.760 5.920 ;
      RECT 25.600 5.320 25.760 5.920 ;
      RECT 25.600 8.210 25.760 8.820 ;
      RECT 25.600 8.310 25.760 8.820 ;
      RECT 27.520 7.740 27.680 8.340 ;
      RECT 27.520 8.210 27.680 8.820 ;
      RECT 30.385 7.740 30.545 8.340 ;
      RECT 30.385 8.210 30.545 8.820 ;
      RECT 31.360 7.330 31.520 8.270 ;
      RECT 31.360 8.220 31.520 8.820 ;
      RECT 33.195 8.070 33.525 8.350 ;
      RECT 33.280 7.400 33.440 8.340 ;
      RECT 33.280 8.210 33.440 8.820 ;
      RECT 36.640 7.400 36.800 8.340 ;
      RECT 36.640 8.210 36.800 8.820 ;
      RECT 41.355 8.070 41.685 8.350 ;
      RECT 41.415 5.645 41.625 5.935 ;
      RECT 41.415 8.310 41.625 8.600 ;
      RECT 41.440 5.320 41.600 5.920 ;
      RECT 41.440 5.320 41.600 5.920 ;
      RECT 41.440 8.210 41.600 8.820 ;
      RECT 41.440 8.310 41.600 8.820 ;
      RECT 43.360 7.740 43.520 8.340 ;
      RECT 43.360 8.210 43.520 8.820 ;
      RECT 46.240 7.740 46.400 8.340 ;
      RECT 46.240 8.210 46.400 8.820 ;
      RECT 48.160 7.400 48.320 8.340 ;
      RECT 48.160 7.400 48.320 8.340 ;
      RECT 48.160 8.210 48.320 8.820 ;
      RECT 51.520 7.400 51.680 8.340 ;
      RECT 51.520 7.400 51.680 8.340 ;
      RECT 51.520 8.210 51.680 8.820 ;
      RECT 54.385 7.400 54.545 8.340 ;
      RECT 54.385 8.210 54.545 8.820 ;
      RECT 55.360 7.330 55.520 8.270 ;
      RECT 55.360 8.220 55.520 8.820 ;
      LAYER Metal2 ;
      RECT 10.700 5.645 10.900 8.600 ;
      RECT 14.540 5.645 14.740 8.600 ;
      RECT 25.580 5.645 25.780 8.600 ;
      RECT 41.420 5.645 41.620 8.600 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 -0.220 56.160 0.220 ;
      RECT 0.640 0.000 0.800 0.600 ;
      RECT 0.640 0.430 0.800 1.030 ;
      RECT 10.635 3.010 10.965 3.290 ;
      RECT 10.635 3.010 10.965 3.290 ;
      RECT 10.695 0.220 10.905 0.510 ;
      RECT 10.695 3.005 10.905 3.295 ;
      RECT 10.720 0.000 10.880 0.510 ;
      RECT 14.475 3.010 14.805 3.290 ;
      RECT 14.475 3.010 14.805 3.290 ;
      RECT 14.535 0.220 14.745 0.510 ;
      RECT 14.535 3.005 14.745 3.295 ;
      RECT 14.560 0.000 14.720 0.510 ;
      RECT 25.515 3.010 25.845 3.290 ;
      RECT 25.515 3.010 25.845 3.290 ;
      RECT 25.575 0.220 25.785 0.510 ;
      RECT 25.575 3.005 25.785 3.295 ;
      RECT 25.600 0.000 25.760 0.510 ;
      RECT 31.360 0.000 31.520 0.600 ;
      RECT 31.360 0.430 31.520 1.030 ;
      RECT 41.355 3.010 41.685 3.290 ;
      RECT 41.355 3.010 41.685 3.290 ;
      RECT 41.415 0.220 41.625 0.510 ;
      RECT 41.415 3.005 41.625 3.295 ;
      RECT 41.440 0.000 41.600 0.510 ;
      RECT 55.360 0.000 55.520 0.600 ;
      RECT 55.360 0.430 55.520 1.030 ;
      LAYER Metal2 ;
      RECT 10.700 0.220 10.900 3.295 ;
      RECT 14.540 0.220 14.740 3.295 ;
      RECT 25.580 0.220 25.780 3.295 ;
      RECT 41.420 0.220 41.620 3.295 ;
    END
  END VSS
  PIN VGND
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
      RECT 2.475 0.420 2.805 0.700 ;
      RECT 2.490 1.630 54.615 1.930 ;
      RECT 2.560 0.430 2.720 1.030 ;
      RECT 2.560 0.900 2.720 1.780 ;
      RECT 5.920 0.430 6.080 1.030 ;
      RECT 5.920 0.900 6.080 1.780 ;
      RECT 12.555 0.420 12.885 0.700 ;
      RECT 12.640 0.560 12.800 1.780 ;
      RECT 15.435 0.420 15.765 0.700 ;
      RECT 15.520 0.560 15.680 1.780 ;
      RECT 17.355 0.420 17.685 0.700 ;
      RECT 17.440 0.430 17.600 1.030 ;
      RECT 17.440 0.900 17.600 1.780 ;
      RECT 20.800 0.430 20.960 1.030 ;
      RECT 20.800 0.900 20.960 1.780 ;
      RECT 27.435 0.420 27.765 0.700 ;
      RECT 27.455 1.675 27.745 1.885 ;
      RECT 27.495 0.415 27.705 0.705 ;
      RECT 30.300 0.420 30.630 0.700 ;
      RECT 30.385 0.560 30.545 1.780 ;
      RECT 33.195 0.420 33.525 0.700 ;
      RECT 33.280 0.430 33.440 1.030 ;
      RECT 33.280 0.900 33.440 1.780 ;
      RECT 36.640 0.430 36.800 1.030 ;
      RECT 36.640 0.900 36.800 1.780 ;
      RECT 43.275 0.420 43.605 0.700 ;
      RECT 43.295 1.675 43.585 1.885 ;
      RECT 43.335 0.415 43.545 0.705 ;
      RECT 46.155 0.420 46.485 0.700 ;
      RECT 46.240 0.560 46.400 1.780 ;
      RECT 48.160 0.430 48.320 1.030 ;
      RECT 48.160 0.430 48.320 1.030 ;
      RECT 48.160 0.900 48.320 1.780 ;
      RECT 51.520 0.430 51.680 1.030 ;
      RECT 51.520 0.430 51.680 1.030 ;
      RECT 51.520 0.900 51.680 1.780 ;
      RECT 54.385 0.430 54.545 1.030 ;
      RECT 54.385 0.900 54.545 1.780 ;
      LAYER Metal2 ;
      RECT 27.500 0.415 27.700 1.925 ;
      RECT 43.340 0.415 43.540 1.925 ;
    END
  END VGND
  OBS
      LAYER Metal1 ;
      RECT 1.550 2.615 4.705 2.825 ;
      RECT 1.550 6.915 3.745 7.125 ;
      RECT 1.615 0.430 1.775 1.030 ;
      RECT 1.615 0.900 1.775 2.720 ;
      RECT 1.615 2.720 1.775 7.020 ;
      RECT 1.615 7.020 1.775 7.530 ;
      RECT 1.615 7.400 1.775 8.340 ;
      RECT 2.975 5.255 7.105 5.465 ;
      RECT 3.455 6.915 7.585 7.125 ;
      RECT 3.915 0.420 4.245 0.700 ;
      RECT 3.915 0.420 4.245 0.700 ;
      RECT 3.915 8.070 4.245 8.350 ;
      RECT 3.915 8.070 4.245 8.350 ;
      RECT 3.935 4.865 4.225 5.075 ;
      RECT 3.935 4.865 6.625 5.075 ;
      RECT 3.975 0.415 4.185 0.705 ;
      RECT 3.975 8.065 4.185 8.355 ;
      RECT 4.415 2.615 9.505 2.825 ;
      RECT 6.815 5.255 7.105 5.465 ;
      RECT 6.855 0.755 7.065 1.045 ;
      RECT 6.855 7.385 7.065 7.675 ;
      RECT 6.880 0.430 7.040 1.030 ;
      RECT 6.880 0.430 7.040 1.030 ;
      RECT 6.880 7.400 7.040 8.340 ;
      RECT 6.880 7.400 7.040 8.340 ;
      RECT 7.755 3.010 8.085 3.290 ;
      RECT 7.755 8.070 8.085 8.350 ;
      RECT 7.775 2.225 8.065 2.435 ;
      RECT 7.775 2.225 13.825 2.435 ;
      RECT 7.775 6.915 8.065 7.125 ;
      RECT 7.775 6.915 13.825 7.125 ;
      RECT 7.815 0.755 8.025 1.045 ;
      RECT 7.815 3.005 8.025 3.295 ;
      RECT 7.840 0.430 8.000 1.030 ;
      RECT 7.840 7.020 8.000 7.530 ;
      RECT 7.840 7.400 8.000 8.340 ;
      RECT 8.715 3.010 9.045 3.290 ;
      RECT 8.715 3.010 9.045 3.290 ;
      RECT 8.715 5.650 9.045 5.930 ;
      RECT 8.735 1.240 9.025 1.450 ;
      RECT 8.735 1.240 11.425 1.450 ;
      RECT 8.775 3.005 8.985 3.295 ;
      RECT 8.775 5.645 8.985 5.935 ;
      RECT 9.215 7.305 12.865 7.515 ;
      RECT 9.675 3.010 10.005 3.290 ;
      RECT 9.675 3.010 10.005 3.290 ;
      RECT 9.675 5.650 10.005 5.930 ;
      RECT 9.735 3.005 9.945 3.295 ;
      RECT 9.735 5.645 9.945 5.935 ;
      RECT 9.760 5.320 9.920 5.920 ;
      RECT 10.175 2.615 11.905 2.825 ;
      RECT 11.595 3.010 11.925 3.290 ;
      RECT 11.595 3.010 11.925 3.290 ;
      RECT 11.655 3.005 11.865 3.295 ;
      RECT 11.655 5.305 11.865 5.595 ;
      RECT 11.680 2.720 11.840 3.150 ;
      RECT 11.680 5.320 11.840 5.920 ;
      RECT 12.555 3.010 12.885 3.290 ;
      RECT 12.575 7.305 12.865 7.515 ;
      RECT 12.575 7.305 14.305 7.515 ;
      RECT 12.615 3.005 12.825 3.295 ;
      RECT 13.055 1.240 15.265 1.450 ;
      RECT 13.055 5.255 13.825 5.465 ;
      RECT 13.515 3.010 13.845 3.290 ;
      RECT 13.515 5.650 13.845 5.930 ;
      RECT 13.535 2.225 14.785 2.435 ;
      RECT 13.535 3.695 13.825 3.905 ;
      RECT 13.535 3.695 15.265 3.905 ;
      RECT 13.535 5.255 13.825 5.465 ;
      RECT 13.535 6.915 14.785 7.125 ;
      RECT 13.600 3.150 13.760 3.800 ;
      RECT 13.600 5.360 13.760 5.790 ;
      RECT 13.995 0.420 14.325 0.700 ;
      RECT 13.995 0.420 14.325 0.700 ;
      RECT 14.015 6.135 14.305 6.345 ;
      RECT 14.015 6.135 47.905 6.345 ;
      RECT 14.015 7.305 14.305 7.515 ;
      RECT 14.055 0.415 14.265 0.705 ;
      RECT 14.080 7.410 14.240 7.870 ;
      RECT 14.080 7.740 14.240 8.340 ;
      RECT 14.080 7.740 14.240 8.340 ;
      RECT 14.975 2.225 15.745 2.435 ;
      RECT 14.975 3.695 28.225 3.905 ;
      RECT 15.435 3.010 15.765 3.290 ;
      RECT 15.435 5.650 15.765 5.930 ;
      RECT 15.455 2.615 28.225 2.825 ;
      RECT 15.495 3.005 15.705 3.295 ;
      RECT 15.495 5.645 15.705 5.935 ;
      RECT 15.520 2.330 15.680 2.720 ;
      RECT 15.520 2.720 15.680 3.150 ;
      RECT 16.415 2.225 16.705 2.435 ;
      RECT 16.415 2.225 19.585 2.435 ;
      RECT 16.415 6.915 16.705 7.125 ;
      RECT 16.415 6.915 18.625 7.125 ;
      RECT 16.455 0.755 16.665 1.045 ;
      RECT 16.480 0.430 16.640 1.030 ;
      RECT 16.480 7.020 16.640 7.530 ;
      RECT 16.480 7.400 16.640 8.340 ;
      RECT 17.855 5.255 21.985 5.465 ;
      RECT 18.335 6.915 22.465 7.125 ;
      RECT 18.795 0.420 19.125 0.700 ;
      RECT 18.795 0.420 19.125 0.700 ;
      RECT 18.795 8.070 19.125 8.350 ;
      RECT 18.795 8.070 19.125 8.350 ;
      RECT 18.815 6.525 19.105 6.735 ;
      RECT 18.815 6.525 21.505 6.735 ;
      RECT 18.855 0.415 19.065 0.705 ;
      RECT 18.855 8.065 19.065 8.355 ;
      RECT 19.295 2.225 24.385 2.435 ;
      RECT 21.695 5.255 21.985 5.465 ;
      RECT 21.735 0.755 21.945 1.045 ;
      RECT 21.735 7.385 21.945 7.675 ;
      RECT 21.760 0.430 21.920 1.030 ;
      RECT 21.760 0.430 21.920 1.030 ;
      RECT 21.760 7.400 21.920 8.340 ;
      RECT 21.760 7.400 21.920 8.340 ;
      RECT 22.635 3.010 22.965 3.290 ;
      RECT 22.635 8.070 22.965 8.350 ;
      RECT 22.655 1.240 22.945 1.450 ;
      RECT 22.655 1.240 28.705 1.450 ;
      RECT 22.695 3.005 22.905 3.295 ;
      RECT 22.695 7.385 22.905 7.675 ;
      RECT 22.720 0.430 22.880 1.030 ;
      RECT 22.720 0.900 22.880 1.345 ;
      RECT 22.720 7.400 22.880 8.340 ;
      RECT 23.595 3.010 23.925 3.290 ;
      RECT 23.595 3.010 23.925 3.290 ;
      RECT 23.595 5.650 23.925 5.930 ;
      RECT 23.615 7.305 23.905 7.515 ;
      RECT 23.615 7.305 26.305 7.515 ;
      RECT 23.655 3.005 23.865 3.295 ;
      RECT 23.655 5.645 23.865 5.935 ;
      RECT 24.095 6.915 27.745 7.125 ;
      RECT 24.555 3.010 24.885 3.290 ;
      RECT 24.555 3.010 24.885 3.290 ;
      RECT 24.555 5.650 24.885 5.930 ;
      RECT 24.615 3.005 24.825 3.295 ;
      RECT 24.615 5.645 24.825 5.935 ;
      RECT 24.640 5.320 24.800 5.920 ;
      RECT 25.055 2.225 26.785 2.435 ;
      RECT 26.475 3.010 26.805 3.290 ;
      RECT 26.475 3.010 26.805 3.290 ;
      RECT 26.495 2.225 26.785 2.435 ;
      RECT 26.535 3.005 26.745 3.295 ;
      RECT 26.535 5.305 26.745 5.595 ;
      RECT 26.560 5.320 26.720 5.920 ;
      RECT 27.435 3.010 27.765 3.290 ;
      RECT 27.455 6.915 27.745 7.125 ;
      RECT 27.455 7.305 29.185 7.515 ;
      RECT 27.495 3.005 27.705 3.295 ;
      RECT 27.520 7.020 27.680 7.410 ;
      RECT 27.935 2.615 30.145 2.825 ;
      RECT 27.935 5.645 30.145 5.855 ;
      RECT 28.415 2.225 29.665 2.435 ;
      RECT 28.875 0.420 29.205 0.700 ;
      RECT 28.875 0.420 29.205 0.700 ;
      RECT 28.895 6.915 29.185 7.125 ;
      RECT 28.895 6.915 49.345 7.125 ;
      RECT 28.935 0.415 29.145 0.705 ;
      RECT 28.960 7.020 29.120 7.410 ;
      RECT 28.960 7.410 29.120 7.870 ;
      RECT 28.960 7.740 29.120 8.340 ;
      RECT 28.960 7.740 29.120 8.340 ;
      RECT 29.855 2.615 44.065 2.825 ;
      RECT 29.855 4.085 44.065 4.295 ;
      RECT 32.270 2.225 32.560 2.435 ;
      RECT 32.270 2.225 35.425 2.435 ;
      RECT 32.270 6.525 32.560 6.735 ;
      RECT 32.270 6.525 34.465 6.735 ;
      RECT 32.310 0.755 32.520 1.045 ;
      RECT 32.310 7.385 32.520 7.675 ;
      RECT 32.335 0.430 32.495 1.030 ;
      RECT 32.335 7.400 32.495 8.340 ;
      RECT 33.695 4.475 37.825 4.685 ;
      RECT 34.175 6.525 38.305 6.735 ;
      RECT 34.635 0.420 34.965 0.700 ;
      RECT 34.635 0.420 34.965 0.700 ;
      RECT 34.635 8.070 34.965 8.350 ;
      RECT 34.635 8.070 34.965 8.350 ;
      RECT 34.655 3.695 34.945 3.905 ;
      RECT 34.655 3.695 37.345 3.905 ;
      RECT 34.695 0.415 34.905 0.705 ;
      RECT 34.695 8.065 34.905 8.355 ;
      RECT 35.135 2.225 40.225 2.435 ;
      RECT 37.535 4.475 37.825 4.685 ;
      RECT 37.575 0.755 37.785 1.045 ;
      RECT 37.575 7.385 37.785 7.675 ;
      RECT 37.600 0.430 37.760 1.030 ;
      RECT 37.600 0.430 37.760 1.030 ;
      RECT 37.600 7.400 37.760 8.340 ;
      RECT 37.600 7.400 37.760 8.340 ;
      RECT 38.475 3.010 38.805 3.290 ;
      RECT 38.475 8.070 38.805 8.350 ;
      RECT 38.495 1.240 38.785 1.450 ;
      RECT 38.495 1.240 44.545 1.450 ;
      RECT 38.535 3.005 38.745 3.295 ;
      RECT 38.535 7.385 38.745 7.675 ;
      RECT 38.560 0.430 38.720 1.030 ;
      RECT 38.560 0.900 38.720 1.345 ;
      RECT 38.560 7.400 38.720 8.340 ;
      RECT 39.435 3.010 39.765 3.290 ;
      RECT 39.435 3.010 39.765 3.290 ;
      RECT 39.435 5.650 39.765 5.930 ;
      RECT 39.455 7.305 39.745 7.515 ;
      RECT 39.455 7.305 42.145 7.515 ;
      RECT 39.495 3.005 39.705 3.295 ;
      RECT 39.495 5.645 39.705 5.935 ;
      RECT 39.855 7.695 40.305 7.905 ;
      RECT 39.935 3.695 40.225 3.905 ;
      RECT 39.935 3.695 43.585 3.905 ;
      RECT 39.935 7.695 40.225 7.905 ;
      RECT 40.395 3.010 40.725 3.290 ;
      RECT 40.395 3.010 40.725 3.290 ;
      RECT 40.395 5.650 40.725 5.930 ;
      RECT 40.455 3.005 40.665 3.295 ;
      RECT 40.455 5.645 40.665 5.935 ;
      RECT 40.480 5.320 40.640 5.920 ;
      RECT 40.895 2.225 42.625 2.435 ;
      RECT 42.315 3.010 42.645 3.290 ;
      RECT 42.315 3.010 42.645 3.290 ;
      RECT 42.335 2.225 42.625 2.435 ;
      RECT 42.375 3.005 42.585 3.295 ;
      RECT 42.375 5.305 42.585 5.595 ;
      RECT 42.400 5.320 42.560 5.920 ;
      RECT 43.275 3.010 43.605 3.290 ;
      RECT 43.295 3.695 43.585 3.905 ;
      RECT 43.295 5.645 43.585 5.855 ;
      RECT 43.295 5.645 45.025 5.855 ;
      RECT 43.360 3.150 43.520 3.800 ;
      RECT 43.775 2.615 45.985 2.825 ;
      RECT 43.775 5.255 45.985 5.465 ;
      RECT 44.255 2.225 45.505 2.435 ;
      RECT 44.715 0.420 45.045 0.700 ;
      RECT 44.715 0.420 45.045 0.700 ;
      RECT 44.735 5.645 45.025 5.855 ;
      RECT 44.735 5.645 50.305 5.855 ;
      RECT 44.775 0.415 44.985 0.705 ;
      RECT 44.775 7.725 44.985 8.015 ;
      RECT 44.800 7.740 44.960 8.340 ;
      RECT 44.800 7.740 44.960 8.340 ;
      RECT 45.695 2.615 52.225 2.825 ;
      RECT 45.695 5.255 52.225 5.465 ;
      RECT 47.135 2.225 47.425 2.435 ;
      RECT 47.135 2.225 50.785 2.435 ;
      RECT 47.135 4.865 47.425 5.075 ;
      RECT 47.135 4.865 50.785 5.075 ;
      RECT 47.175 0.755 47.385 1.045 ;
      RECT 47.175 7.385 47.385 7.675 ;
      RECT 47.200 0.430 47.360 1.030 ;
      RECT 47.200 7.400 47.360 8.340 ;
      RECT 47.615 6.525 48.865 6.735 ;
      RECT 49.055 6.915 51.265 7.125 ;
      RECT 49.535 4.475 49.825 4.685 ;
      RECT 49.535 4.475 52.705 4.685 ;
      RECT 49.575 0.755 49.785 1.045 ;
      RECT 49.575 7.385 49.785 7.675 ;
      RECT 49.600 0.430 49.760 1.030 ;
      RECT 49.600 0.430 49.760 1.030 ;
      RECT 49.600 7.400 49.760 8.340 ;
      RECT 49.600 7.400 49.760 8.340 ;
      RECT 50.495 2.225 50.785 2.435 ;
      RECT 50.495 4.865 50.785 5.075 ;
      RECT 50.535 0.755 50.745 1.045 ;
      RECT 50.535 7.385 50.745 7.675 ;
      RECT 50.560 0.430 50.720 1.030 ;
      RECT 50.560 0.430 50.720 1.030 ;
      RECT 50.560 7.400 50.720 8.340 ;
      RECT 50.560 7.400 50.720 8.340 ;
      RECT 51.935 2.615 54.145 2.825 ;
      RECT 51.935 5.645 54.145 5.855 ;
      RECT 52.415 5.255 53.665 5.465 ;
      LAYER Metal2 ;
      RECT 3.980 0.415 4.180 8.355 ;
      RECT 6.860 0.755 7.060 7.675 ;
      RECT 7.820 0.755 8.020 7.165 ;
      RECT 8.780 1.200 8.980 5.935 ;
      RECT 9.740 3.005 9.940 5.935 ;
      RECT 11.660 3.005 11.860 5.595 ;
      RECT 12.620 3.005 12.820 7.555 ;
      RECT 13.580 3.655 13.780 5.505 ;
      RECT 14.060 0.415 14.260 7.555 ;
      RECT 15.500 3.005 15.700 5.935 ;
      RECT 16.460 0.755 16.660 7.165 ;
      RECT 18.860 0.415 19.060 8.355 ;
      RECT 21.740 0.755 21.940 7.675 ;
      RECT 22.700 1.200 22.900 7.675 ;
      RECT 23.660 3.005 23.860 7.555 ;
      RECT 24.620 3.005 24.820 5.935 ;
      RECT 26.540 2.185 26.740 5.595 ;
      RECT 27.500 3.005 27.700 7.165 ;
      RECT 28.940 0.415 29.140 7.165 ;
      RECT 32.315 0.755 32.515 7.675 ;
      RECT 34.700 0.415 34.900 8.355 ;
      RECT 37.580 0.755 37.780 7.675 ;
      RECT 38.540 1.200 38.740 7.675 ;
      RECT 39.500 3.005 39.700 7.555 ;
      RECT 39.980 3.655 40.180 7.945 ;
      RECT 40.460 3.005 40.660 5.935 ;
      RECT 42.380 2.185 42.580 5.595 ;
      RECT 43.340 3.655 43.540 5.895 ;
      RECT 44.780 0.415 44.980 8.015 ;
      RECT 47.180 0.755 47.380 2.475 ;
      RECT 47.180 4.825 47.380 7.675 ;
      RECT 49.580 0.755 49.780 7.675 ;
      RECT 50.540 0.755 50.740 2.475 ;
      RECT 50.540 4.825 50.740 7.675 ;
  END
END knot_tmrdff_1

END LIBRARY
