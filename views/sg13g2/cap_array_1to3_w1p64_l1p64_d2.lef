VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_1to3_w1p64_l1p64_d2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 36.780 BY 31.520 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.915 0.290 10.495 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 36.490 9.915 36.780 10.495 ;
    END
  END b
  PIN common
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 4.830 2.460 5.630 3.260 ;
    END
  END common
  OBS
    LAYER Metal3 ;
      RECT 0.000 9.915 0.290 19.905 ;
      RECT 0.000 10.495 11.655 10.785 ;
      RECT 0.000 19.615 11.655 19.905 ;
      RECT 11.365 10.495 11.655 11.530 ;
      RECT 11.365 18.870 11.655 19.905 ;
      RECT 25.125 10.495 25.415 12.060 ;
      RECT 25.125 10.495 36.780 10.785 ;
      RECT 25.125 18.340 25.415 19.905 ;
      RECT 25.125 19.615 36.780 19.905 ;
      RECT 36.490 9.915 36.780 19.905 ;
    LAYER Metal4 ;
      RECT 11.365 11.240 24.970 11.530 ;
      RECT 11.365 18.870 24.970 19.160 ;
      RECT 11.810 11.770 25.415 12.060 ;
      RECT 11.810 18.340 25.415 18.630 ;
    LAYER Metal5 ;
      RECT 2.690 12.060 6.650 14.900 ;
      RECT 2.690 15.500 6.650 18.340 ;
      RECT 3.810 0.320 6.650 4.280 ;
      RECT 3.810 4.880 6.650 8.840 ;
      RECT 3.810 22.680 6.650 26.640 ;
      RECT 3.810 27.240 6.650 31.200 ;
      RECT 7.250 12.060 11.210 14.900 ;
      RECT 7.250 15.500 11.210 18.340 ;
      RECT 8.370 0.320 11.210 4.280 ;
      RECT 8.370 4.880 11.210 8.840 ;
      RECT 8.370 22.680 11.210 26.640 ;
      RECT 8.370 27.240 11.210 31.200 ;
      RECT 11.810 0.320 14.650 4.280 ;
      RECT 11.810 4.880 14.650 8.840 ;
      RECT 11.810 10.040 14.650 14.900 ;
      RECT 11.810 15.500 14.650 20.360 ;
      RECT 11.810 22.680 14.650 26.640 ;
      RECT 11.810 27.240 14.650 31.200 ;
      RECT 15.250 0.320 18.090 4.280 ;
      RECT 15.250 4.880 18.090 8.840 ;
      RECT 15.250 10.040 18.090 14.900 ;
      RECT 15.250 15.500 18.090 20.360 ;
      RECT 15.250 22.680 18.090 26.640 ;
      RECT 15.250 27.240 18.090 31.200 ;
      RECT 18.690 0.320 21.530 4.280 ;
      RECT 18.690 4.880 21.530 8.840 ;
      RECT 18.690 10.040 21.530 14.900 ;
      RECT 18.690 15.500 21.530 20.360 ;
      RECT 18.690 22.680 21.530 26.640 ;
      RECT 18.690 27.240 21.530 31.200 ;
      RECT 22.130 0.320 24.970 4.280 ;
      RECT 22.130 4.880 24.970 8.840 ;
      RECT 22.130 10.040 24.970 14.900 ;
      RECT 22.130 15.500 24.970 20.360 ;
      RECT 22.130 22.680 24.970 26.640 ;
      RECT 22.130 27.240 24.970 31.200 ;
      RECT 25.570 0.320 28.410 4.280 ;
      RECT 25.570 4.880 28.410 8.840 ;
      RECT 25.570 12.060 29.530 14.900 ;
      RECT 25.570 15.500 29.530 18.340 ;
      RECT 25.570 22.680 28.410 26.640 ;
      RECT 25.570 27.240 28.410 31.200 ;
      RECT 30.130 0.320 32.970 4.280 ;
      RECT 30.130 4.880 32.970 8.840 ;
      RECT 30.130 12.060 34.090 14.900 ;
      RECT 30.130 15.500 34.090 18.340 ;
      RECT 30.130 22.680 32.970 26.640 ;
      RECT 30.130 27.240 32.970 31.200 ;
    LAYER TopMetal1 ;
      RECT 2.370 12.660 6.050 14.300 ;
      RECT 2.370 16.100 6.050 17.740 ;
      RECT 4.410 0.000 6.050 3.680 ;
      RECT 4.410 2.040 6.050 3.680 ;
      RECT 4.410 3.680 6.050 6.600 ;
      RECT 4.410 4.560 6.050 8.240 ;
      RECT 4.410 6.600 6.050 8.240 ;
      RECT 4.410 12.660 6.050 14.300 ;
      RECT 4.410 14.300 6.050 16.100 ;
      RECT 4.410 16.100 6.050 17.740 ;
      RECT 4.410 23.280 6.050 24.920 ;
      RECT 4.410 23.280 6.050 26.960 ;
      RECT 4.410 24.920 6.050 27.840 ;
      RECT 4.410 27.840 6.050 29.480 ;
      RECT 4.410 27.840 6.050 31.520 ;
      RECT 6.050 2.040 8.970 3.680 ;
      RECT 6.050 6.600 8.970 8.240 ;
      RECT 6.050 12.660 8.970 14.300 ;
      RECT 6.050 16.100 8.970 17.740 ;
      RECT 6.050 23.280 8.970 24.920 ;
      RECT 6.050 27.840 8.970 29.480 ;
      RECT 6.930 12.660 10.610 14.300 ;
      RECT 6.930 16.100 10.610 17.740 ;
      RECT 8.970 0.000 10.610 3.680 ;
      RECT 8.970 2.040 10.610 3.680 ;
      RECT 8.970 3.680 10.610 6.600 ;
      RECT 8.970 4.560 10.610 8.240 ;
      RECT 8.970 6.600 10.610 8.240 ;
      RECT 8.970 12.660 10.610 14.300 ;
      RECT 8.970 14.300 10.610 16.100 ;
      RECT 8.970 16.100 10.610 17.740 ;
      RECT 8.970 23.280 10.610 24.920 ;
      RECT 8.970 23.280 10.610 26.960 ;
      RECT 8.970 24.920 10.610 27.840 ;
      RECT 8.970 27.840 10.610 29.480 ;
      RECT 8.970 27.840 10.610 31.520 ;
      RECT 10.610 2.040 12.410 3.680 ;
      RECT 10.610 6.600 12.410 8.240 ;
      RECT 10.610 12.660 12.410 14.300 ;
      RECT 10.610 16.100 12.410 17.740 ;
      RECT 10.610 23.280 12.410 24.920 ;
      RECT 10.610 27.840 12.410 29.480 ;
      RECT 12.410 0.000 14.050 3.680 ;
      RECT 12.410 2.040 14.050 3.680 ;
      RECT 12.410 3.680 14.050 6.600 ;
      RECT 12.410 4.560 14.050 8.240 ;
      RECT 12.410 6.600 14.050 8.240 ;
      RECT 12.410 8.240 14.050 12.660 ;
      RECT 12.410 12.660 14.050 14.300 ;
      RECT 12.410 14.300 14.050 16.100 ;
      RECT 12.410 16.100 14.050 17.740 ;
      RECT 12.410 17.740 14.050 23.280 ;
      RECT 12.410 23.280 14.050 24.920 ;
      RECT 12.410 23.280 14.050 26.960 ;
      RECT 12.410 24.920 14.050 27.840 ;
      RECT 12.410 27.840 14.050 29.480 ;
      RECT 12.410 27.840 14.050 31.520 ;
      RECT 14.050 2.040 15.850 3.680 ;
      RECT 14.050 6.600 15.850 8.240 ;
      RECT 14.050 12.660 15.850 14.300 ;
      RECT 14.050 16.100 15.850 17.740 ;
      RECT 14.050 23.280 15.850 24.920 ;
      RECT 14.050 27.840 15.850 29.480 ;
      RECT 15.850 0.000 17.490 3.680 ;
      RECT 15.850 2.040 17.490 3.680 ;
      RECT 15.850 3.680 17.490 6.600 ;
      RECT 15.850 4.560 17.490 8.240 ;
      RECT 15.850 6.600 17.490 8.240 ;
      RECT 15.850 8.240 17.490 12.660 ;
      RECT 15.850 12.660 17.490 14.300 ;
      RECT 15.850 14.300 17.490 16.100 ;
      RECT 15.850 16.100 17.490 17.740 ;
      RECT 15.850 17.740 17.490 23.280 ;
      RECT 15.850 23.280 17.490 24.920 ;
      RECT 15.850 23.280 17.490 26.960 ;
      RECT 15.850 24.920 17.490 27.840 ;
      RECT 15.850 27.840 17.490 29.480 ;
      RECT 15.850 27.840 17.490 31.520 ;
      RECT 17.490 2.040 19.290 3.680 ;
      RECT 17.490 6.600 19.290 8.240 ;
      RECT 17.490 12.660 19.290 14.300 ;
      RECT 17.490 16.100 19.290 17.740 ;
      RECT 17.490 23.280 19.290 24.920 ;
      RECT 17.490 27.840 19.290 29.480 ;
      RECT 19.290 0.000 20.930 3.680 ;
      RECT 19.290 2.040 20.930 3.680 ;
      RECT 19.290 3.680 20.930 6.600 ;
      RECT 19.290 4.560 20.930 8.240 ;
      RECT 19.290 6.600 20.930 8.240 ;
      RECT 19.290 8.240 20.930 12.660 ;
      RECT 19.290 12.660 20.930 14.300 ;
      RECT 19.290 14.300 20.930 16.100 ;
      RECT 19.290 16.100 20.930 17.740 ;
      RECT 19.290 17.740 20.930 23.280 ;
      RECT 19.290 23.280 20.930 24.920 ;
      RECT 19.290 23.280 20.930 26.960 ;
      RECT 19.290 24.920 20.930 27.840 ;
      RECT 19.290 27.840 20.930 29.480 ;
      RECT 19.290 27.840 20.930 31.520 ;
      RECT 20.930 2.040 22.730 3.680 ;
      RECT 20.930 6.600 22.730 8.240 ;
      RECT 20.930 12.660 22.730 14.300 ;
      RECT 20.930 16.100 22.730 17.740 ;
      RECT 20.930 23.280 22.730 24.920 ;
      RECT 20.930 27.840 22.730 29.480 ;
      RECT 22.730 0.000 24.370 3.680 ;
      RECT 22.730 2.040 24.370 3.680 ;
      RECT 22.730 3.680 24.370 6.600 ;
      RECT 22.730 4.560 24.370 8.240 ;
      RECT 22.730 6.600 24.370 8.240 ;
      RECT 22.730 8.240 24.370 12.660 ;
      RECT 22.730 12.660 24.370 14.300 ;
      RECT 22.730 14.300 24.370 16.100 ;
      RECT 22.730 16.100 24.370 17.740 ;
      RECT 22.730 17.740 24.370 23.280 ;
      RECT 22.730 23.280 24.370 24.920 ;
      RECT 22.730 23.280 24.370 26.960 ;
      RECT 22.730 24.920 24.370 27.840 ;
      RECT 22.730 27.840 24.370 29.480 ;
      RECT 22.730 27.840 24.370 31.520 ;
      RECT 24.370 2.040 26.170 3.680 ;
      RECT 24.370 6.600 26.170 8.240 ;
      RECT 24.370 12.660 26.170 14.300 ;
      RECT 24.370 16.100 26.170 17.740 ;
      RECT 24.370 23.280 26.170 24.920 ;
      RECT 24.370 27.840 26.170 29.480 ;
      RECT 26.170 0.000 27.810 3.680 ;
      RECT 26.170 2.040 27.810 3.680 ;
      RECT 26.170 3.680 27.810 6.600 ;
      RECT 26.170 4.560 27.810 8.240 ;
      RECT 26.170 6.600 27.810 8.240 ;
      RECT 26.170 12.660 27.810 14.300 ;
      RECT 26.170 12.660 29.850 14.300 ;
      RECT 26.170 14.300 27.810 16.100 ;
      RECT 26.170 16.100 27.810 17.740 ;
      RECT 26.170 16.100 29.850 17.740 ;
      RECT 26.170 23.280 27.810 24.920 ;
      RECT 26.170 23.280 27.810 26.960 ;
      RECT 26.170 24.920 27.810 27.840 ;
      RECT 26.170 27.840 27.810 29.480 ;
      RECT 26.170 27.840 27.810 31.520 ;
      RECT 27.810 2.040 30.730 3.680 ;
      RECT 27.810 6.600 30.730 8.240 ;
      RECT 27.810 12.660 30.730 14.300 ;
      RECT 27.810 16.100 30.730 17.740 ;
      RECT 27.810 23.280 30.730 24.920 ;
      RECT 27.810 27.840 30.730 29.480 ;
      RECT 30.730 0.000 32.370 3.680 ;
      RECT 30.730 2.040 32.370 3.680 ;
      RECT 30.730 3.680 32.370 6.600 ;
      RECT 30.730 4.560 32.370 8.240 ;
      RECT 30.730 6.600 32.370 8.240 ;
      RECT 30.730 12.660 32.370 14.300 ;
      RECT 30.730 12.660 34.410 14.300 ;
      RECT 30.730 14.300 32.370 16.100 ;
      RECT 30.730 16.100 32.370 17.740 ;
      RECT 30.730 16.100 34.410 17.740 ;
      RECT 30.730 23.280 32.370 24.920 ;
      RECT 30.730 23.280 32.370 26.960 ;
      RECT 30.730 24.920 32.370 27.840 ;
      RECT 30.730 27.840 32.370 29.480 ;
      RECT 30.730 27.840 32.370 31.520 ;
  END
END cap_array_1to3_w1p64_l1p64_d2

END LIBRARY
