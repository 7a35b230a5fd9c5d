VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_1to1_w7p095_l7p98_d2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 62.630 BY 69.560 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 22.595 0.290 23.175 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 62.340 22.595 62.630 23.175 ;
    END
  END b
  PIN common
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 4.830 2.460 11.085 9.600 ;
    END
  END common
  OBS
    LAYER Metal3 ;
      RECT 0.000 22.595 0.290 45.265 ;
      RECT 0.000 23.175 22.565 23.465 ;
      RECT 0.000 44.975 22.565 45.265 ;
      RECT 22.275 23.175 22.565 24.210 ;
      RECT 22.275 44.230 22.565 45.265 ;
      RECT 40.065 23.175 40.355 24.740 ;
      RECT 40.065 23.175 62.630 23.465 ;
      RECT 40.065 43.700 40.355 45.265 ;
      RECT 40.065 44.975 62.630 45.265 ;
      RECT 62.340 22.595 62.630 45.265 ;
    LAYER Metal4 ;
      RECT 22.275 23.920 39.910 24.210 ;
      RECT 22.275 44.230 39.910 44.520 ;
      RECT 22.720 24.450 40.355 24.740 ;
      RECT 22.720 43.700 40.355 43.990 ;
    LAYER Metal5 ;
      RECT 2.690 24.740 12.105 33.920 ;
      RECT 2.690 34.520 12.105 43.700 ;
      RECT 3.810 0.320 12.105 10.620 ;
      RECT 3.810 11.220 12.105 21.520 ;
      RECT 3.810 48.040 12.105 58.340 ;
      RECT 3.810 58.940 12.105 69.240 ;
      RECT 12.705 24.740 22.120 33.920 ;
      RECT 12.705 34.520 22.120 43.700 ;
      RECT 13.825 0.320 22.120 10.620 ;
      RECT 13.825 11.220 22.120 21.520 ;
      RECT 13.825 48.040 22.120 58.340 ;
      RECT 13.825 58.940 22.120 69.240 ;
      RECT 22.720 0.320 31.015 10.620 ;
      RECT 22.720 11.220 31.015 21.520 ;
      RECT 22.720 22.720 31.015 33.920 ;
      RECT 22.720 34.520 31.015 45.720 ;
      RECT 22.720 48.040 31.015 58.340 ;
      RECT 22.720 58.940 31.015 69.240 ;
      RECT 31.615 0.320 39.910 10.620 ;
      RECT 31.615 11.220 39.910 21.520 ;
      RECT 31.615 22.720 39.910 33.920 ;
      RECT 31.615 34.520 39.910 45.720 ;
      RECT 31.615 48.040 39.910 58.340 ;
      RECT 31.615 58.940 39.910 69.240 ;
      RECT 40.510 0.320 48.805 10.620 ;
      RECT 40.510 11.220 48.805 21.520 ;
      RECT 40.510 24.740 49.925 33.920 ;
      RECT 40.510 34.520 49.925 43.700 ;
      RECT 40.510 48.040 48.805 58.340 ;
      RECT 40.510 58.940 48.805 69.240 ;
      RECT 50.525 0.320 58.820 10.620 ;
      RECT 50.525 11.220 58.820 21.520 ;
      RECT 50.525 24.740 59.940 33.920 ;
      RECT 50.525 34.520 59.940 43.700 ;
      RECT 50.525 48.040 58.820 58.340 ;
      RECT 50.525 58.940 58.820 69.240 ;
    LAYER TopMetal1 ;
      RECT 2.370 25.340 11.505 33.320 ;
      RECT 2.370 35.120 11.505 43.100 ;
      RECT 4.410 0.000 11.505 10.020 ;
      RECT 4.410 2.040 11.505 10.020 ;
      RECT 4.410 10.020 11.505 12.940 ;
      RECT 4.410 10.900 11.505 20.920 ;
      RECT 4.410 12.940 11.505 20.920 ;
      RECT 4.410 25.340 11.505 33.320 ;
      RECT 4.410 35.120 11.505 43.100 ;
      RECT 4.410 48.640 11.505 56.620 ;
      RECT 4.410 48.640 11.505 58.660 ;
      RECT 4.410 56.620 11.505 59.540 ;
      RECT 4.410 59.540 11.505 67.520 ;
      RECT 4.410 59.540 11.505 69.560 ;
      RECT 7.070 10.020 8.840 12.940 ;
      RECT 7.070 33.320 8.840 35.120 ;
      RECT 7.070 56.620 8.840 59.540 ;
      RECT 11.505 5.145 14.425 6.915 ;
      RECT 11.505 16.045 14.425 17.815 ;
      RECT 11.505 25.340 14.425 33.320 ;
      RECT 11.505 28.445 14.425 30.215 ;
      RECT 11.505 35.120 14.425 43.100 ;
      RECT 11.505 38.225 14.425 39.995 ;
      RECT 11.505 51.745 14.425 53.515 ;
      RECT 11.505 62.645 14.425 64.415 ;
      RECT 12.385 25.340 21.520 33.320 ;
      RECT 12.385 35.120 21.520 43.100 ;
      RECT 14.425 0.000 21.520 10.020 ;
      RECT 14.425 2.040 21.520 10.020 ;
      RECT 14.425 10.020 21.520 12.940 ;
      RECT 14.425 10.900 21.520 20.920 ;
      RECT 14.425 12.940 21.520 20.920 ;
      RECT 14.425 25.340 21.520 33.320 ;
      RECT 14.425 35.120 21.520 43.100 ;
      RECT 14.425 48.640 21.520 56.620 ;
      RECT 14.425 48.640 21.520 58.660 ;
      RECT 14.425 56.620 21.520 59.540 ;
      RECT 14.425 59.540 21.520 67.520 ;
      RECT 14.425 59.540 21.520 69.560 ;
      RECT 17.085 10.020 18.855 12.940 ;
      RECT 17.085 33.320 18.855 35.120 ;
      RECT 17.085 56.620 18.855 59.540 ;
      RECT 21.520 5.145 23.320 6.915 ;
      RECT 21.520 16.045 23.320 17.815 ;
      RECT 21.520 28.445 23.320 30.215 ;
      RECT 21.520 38.225 23.320 39.995 ;
      RECT 21.520 51.745 23.320 53.515 ;
      RECT 21.520 62.645 23.320 64.415 ;
      RECT 23.320 0.000 30.415 10.020 ;
      RECT 23.320 2.040 30.415 10.020 ;
      RECT 23.320 10.020 30.415 12.940 ;
      RECT 23.320 10.900 30.415 20.920 ;
      RECT 23.320 12.940 30.415 20.920 ;
      RECT 23.320 25.340 30.415 33.320 ;
      RECT 23.320 35.120 30.415 43.100 ;
      RECT 23.320 48.640 30.415 56.620 ;
      RECT 23.320 48.640 30.415 58.660 ;
      RECT 23.320 56.620 30.415 59.540 ;
      RECT 23.320 59.540 30.415 67.520 ;
      RECT 23.320 59.540 30.415 69.560 ;
      RECT 25.980 10.020 27.750 12.940 ;
      RECT 25.980 20.920 27.750 25.340 ;
      RECT 25.980 33.320 27.750 35.120 ;
      RECT 25.980 43.100 27.750 48.640 ;
      RECT 25.980 56.620 27.750 59.540 ;
      RECT 30.415 5.145 32.215 6.915 ;
      RECT 30.415 16.045 32.215 17.815 ;
      RECT 30.415 28.445 32.215 30.215 ;
      RECT 30.415 38.225 32.215 39.995 ;
      RECT 30.415 51.745 32.215 53.515 ;
      RECT 30.415 62.645 32.215 64.415 ;
      RECT 32.215 0.000 39.310 10.020 ;
      RECT 32.215 2.040 39.310 10.020 ;
      RECT 32.215 10.020 39.310 12.940 ;
      RECT 32.215 10.900 39.310 20.920 ;
      RECT 32.215 12.940 39.310 20.920 ;
      RECT 32.215 25.340 39.310 33.320 ;
      RECT 32.215 35.120 39.310 43.100 ;
      RECT 32.215 48.640 39.310 56.620 ;
      RECT 32.215 48.640 39.310 58.660 ;
      RECT 32.215 56.620 39.310 59.540 ;
      RECT 32.215 59.540 39.310 67.520 ;
      RECT 32.215 59.540 39.310 69.560 ;
      RECT 34.875 10.020 36.645 12.940 ;
      RECT 34.875 20.920 36.645 25.340 ;
      RECT 34.875 33.320 36.645 35.120 ;
      RECT 34.875 43.100 36.645 48.640 ;
      RECT 34.875 56.620 36.645 59.540 ;
      RECT 39.310 5.145 41.110 6.915 ;
      RECT 39.310 16.045 41.110 17.815 ;
      RECT 39.310 28.445 41.110 30.215 ;
      RECT 39.310 38.225 41.110 39.995 ;
      RECT 39.310 51.745 41.110 53.515 ;
      RECT 39.310 62.645 41.110 64.415 ;
      RECT 41.110 0.000 48.205 10.020 ;
      RECT 41.110 2.040 48.205 10.020 ;
      RECT 41.110 10.020 48.205 12.940 ;
      RECT 41.110 10.900 48.205 20.920 ;
      RECT 41.110 12.940 48.205 20.920 ;
      RECT 41.110 25.340 48.205 33.320 ;
      RECT 41.110 25.340 50.245 33.320 ;
      RECT 41.110 35.120 48.205 43.100 ;
      RECT 41.110 35.120 50.245 43.100 ;
      RECT 41.110 48.640 48.205 56.620 ;
      RECT 41.110 48.640 48.205 58.660 ;
      RECT 41.110 56.620 48.205 59.540 ;
      RECT 41.110 59.540 48.205 67.520 ;
      RECT 41.110 59.540 48.205 69.560 ;
      RECT 43.770 10.020 45.540 12.940 ;
      RECT 43.770 33.320 45.540 35.120 ;
      RECT 43.770 56.620 45.540 59.540 ;
      RECT 48.205 5.145 51.125 6.915 ;
      RECT 48.205 16.045 51.125 17.815 ;
      RECT 48.205 25.340 51.125 33.320 ;
      RECT 48.205 28.445 51.125 30.215 ;
      RECT 48.205 35.120 51.125 43.100 ;
      RECT 48.205 38.225 51.125 39.995 ;
      RECT 48.205 51.745 51.125 53.515 ;
      RECT 48.205 62.645 51.125 64.415 ;
      RECT 51.125 0.000 58.220 10.020 ;
      RECT 51.125 2.040 58.220 10.020 ;
      RECT 51.125 10.020 58.220 12.940 ;
      RECT 51.125 10.900 58.220 20.920 ;
      RECT 51.125 12.940 58.220 20.920 ;
      RECT 51.125 25.340 58.220 33.320 ;
      RECT 51.125 25.340 60.260 33.320 ;
      RECT 51.125 35.120 58.220 43.100 ;
      RECT 51.125 35.120 60.260 43.100 ;
      RECT 51.125 48.640 58.220 56.620 ;
      RECT 51.125 48.640 58.220 58.660 ;
      RECT 51.125 56.620 58.220 59.540 ;
      RECT 51.125 59.540 58.220 67.520 ;
      RECT 51.125 59.540 58.220 69.560 ;
      RECT 53.785 10.020 55.555 12.940 ;
      RECT 53.785 33.320 55.555 35.120 ;
      RECT 53.785 56.620 55.555 59.540 ;
  END
END cap_array_1to1_w7p095_l7p98_d2

END LIBRARY
