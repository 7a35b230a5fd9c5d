VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_1to1_w1p64_l1p64_d1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 20.780 BY 22.400 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.355 0.290 5.935 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.490 5.355 20.780 5.935 ;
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
      RECT 0.000 5.355 0.290 15.345 ;
      RECT 0.000 5.935 7.095 6.225 ;
      RECT 0.000 15.055 7.095 15.345 ;
      RECT 6.805 5.935 7.095 6.970 ;
      RECT 6.805 14.310 7.095 15.345 ;
      RECT 13.685 5.935 13.975 7.500 ;
      RECT 13.685 5.935 20.780 6.225 ;
      RECT 13.685 13.780 13.975 15.345 ;
      RECT 13.685 15.055 20.780 15.345 ;
      RECT 20.490 5.355 20.780 15.345 ;
    LAYER Metal4 ;
      RECT 6.805 6.680 13.530 6.970 ;
      RECT 6.805 14.310 13.530 14.600 ;
      RECT 7.250 7.210 13.975 7.500 ;
      RECT 7.250 13.780 13.975 14.070 ;
    LAYER Metal5 ;
      RECT 2.690 7.500 6.650 10.340 ;
      RECT 2.690 10.940 6.650 13.780 ;
      RECT 3.810 0.320 6.650 4.280 ;
      RECT 3.810 18.120 6.650 22.080 ;
      RECT 7.250 0.320 10.090 4.280 ;
      RECT 7.250 5.480 10.090 10.340 ;
      RECT 7.250 10.940 10.090 15.800 ;
      RECT 7.250 18.120 10.090 22.080 ;
      RECT 10.690 0.320 13.530 4.280 ;
      RECT 10.690 5.480 13.530 10.340 ;
      RECT 10.690 10.940 13.530 15.800 ;
      RECT 10.690 18.120 13.530 22.080 ;
      RECT 14.130 0.320 16.970 4.280 ;
      RECT 14.130 7.500 18.090 10.340 ;
      RECT 14.130 10.940 18.090 13.780 ;
      RECT 14.130 18.120 16.970 22.080 ;
    LAYER TopMetal1 ;
      RECT 2.370 8.100 6.050 9.740 ;
      RECT 2.370 11.540 6.050 13.180 ;
      RECT 4.410 0.000 6.050 3.680 ;
      RECT 4.410 2.040 6.050 3.680 ;
      RECT 4.410 8.100 6.050 9.740 ;
      RECT 4.410 9.740 6.050 11.540 ;
      RECT 4.410 11.540 6.050 13.180 ;
      RECT 4.410 18.720 6.050 20.360 ;
      RECT 4.410 18.720 6.050 22.400 ;
      RECT 6.050 2.040 7.850 3.680 ;
      RECT 6.050 8.100 7.850 9.740 ;
      RECT 6.050 11.540 7.850 13.180 ;
      RECT 6.050 18.720 7.850 20.360 ;
      RECT 7.850 0.000 9.490 3.680 ;
      RECT 7.850 2.040 9.490 3.680 ;
      RECT 7.850 3.680 9.490 8.100 ;
      RECT 7.850 8.100 9.490 9.740 ;
      RECT 7.850 9.740 9.490 11.540 ;
      RECT 7.850 11.540 9.490 13.180 ;
      RECT 7.850 13.180 9.490 18.720 ;
      RECT 7.850 18.720 9.490 20.360 ;
      RECT 7.850 18.720 9.490 22.400 ;
      RECT 9.490 2.040 11.290 3.680 ;
      RECT 9.490 8.100 11.290 9.740 ;
      RECT 9.490 11.540 11.290 13.180 ;
      RECT 9.490 18.720 11.290 20.360 ;
      RECT 11.290 0.000 12.930 3.680 ;
      RECT 11.290 2.040 12.930 3.680 ;
      RECT 11.290 3.680 12.930 8.100 ;
      RECT 11.290 8.100 12.930 9.740 ;
      RECT 11.290 9.740 12.930 11.540 ;
      RECT 11.290 11.540 12.930 13.180 ;
      RECT 11.290 13.180 12.930 18.720 ;
      RECT 11.290 18.720 12.930 20.360 ;
      RECT 11.290 18.720 12.930 22.400 ;
      RECT 12.930 2.040 14.730 3.680 ;
      RECT 12.930 8.100 14.730 9.740 ;
      RECT 12.930 11.540 14.730 13.180 ;
      RECT 12.930 18.720 14.730 20.360 ;
      RECT 14.730 0.000 16.370 3.680 ;
      RECT 14.730 2.040 16.370 3.680 ;
      RECT 14.730 8.100 16.370 9.740 ;
      RECT 14.730 8.100 18.410 9.740 ;
      RECT 14.730 9.740 16.370 11.540 ;
      RECT 14.730 11.540 16.370 13.180 ;
      RECT 14.730 11.540 18.410 13.180 ;
      RECT 14.730 18.720 16.370 20.360 ;
      RECT 14.730 18.720 16.370 22.400 ;
  END
END cap_array_1to1_w1p64_l1p64_d1

END LIBRARY
