VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_1to3_w5p72_l5p72_d1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 52.140 BY 38.720 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.435 0.290 10.015 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 51.850 9.435 52.140 10.015 ;
    END
  END b
  PIN common
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 4.830 2.460 9.710 7.340 ;
    END
  END common
  OBS
    LAYER Metal3 ;
      RECT 0.000 9.435 0.290 27.585 ;
      RECT 0.000 10.015 11.175 10.305 ;
      RECT 0.000 27.295 11.175 27.585 ;
      RECT 10.885 10.015 11.175 11.050 ;
      RECT 10.885 26.550 11.175 27.585 ;
      RECT 40.965 10.015 41.255 11.580 ;
      RECT 40.965 10.015 52.140 10.305 ;
      RECT 40.965 26.020 41.255 27.585 ;
      RECT 40.965 27.295 52.140 27.585 ;
      RECT 51.850 9.435 52.140 27.585 ;
    LAYER Metal4 ;
      RECT 10.885 10.760 40.810 11.050 ;
      RECT 10.885 26.550 40.810 26.840 ;
      RECT 11.330 11.290 41.255 11.580 ;
      RECT 11.330 26.020 41.255 26.310 ;
    LAYER Metal5 ;
      RECT 2.690 11.580 10.730 18.500 ;
      RECT 2.690 19.100 10.730 26.020 ;
      RECT 3.810 0.320 10.730 8.360 ;
      RECT 3.810 30.360 10.730 38.400 ;
      RECT 11.330 0.320 18.250 8.360 ;
      RECT 11.330 9.560 18.250 18.500 ;
      RECT 11.330 19.100 18.250 28.040 ;
      RECT 11.330 30.360 18.250 38.400 ;
      RECT 18.850 0.320 25.770 8.360 ;
      RECT 18.850 9.560 25.770 18.500 ;
      RECT 18.850 19.100 25.770 28.040 ;
      RECT 18.850 30.360 25.770 38.400 ;
      RECT 26.370 0.320 33.290 8.360 ;
      RECT 26.370 9.560 33.290 18.500 ;
      RECT 26.370 19.100 33.290 28.040 ;
      RECT 26.370 30.360 33.290 38.400 ;
      RECT 33.890 0.320 40.810 8.360 ;
      RECT 33.890 9.560 40.810 18.500 ;
      RECT 33.890 19.100 40.810 28.040 ;
      RECT 33.890 30.360 40.810 38.400 ;
      RECT 41.410 0.320 48.330 8.360 ;
      RECT 41.410 11.580 49.450 18.500 ;
      RECT 41.410 19.100 49.450 26.020 ;
      RECT 41.410 30.360 48.330 38.400 ;
    LAYER TopMetal1 ;
      RECT 2.370 12.180 10.130 17.900 ;
      RECT 2.370 19.700 10.130 25.420 ;
      RECT 4.410 0.000 10.130 7.760 ;
      RECT 4.410 2.040 10.130 7.760 ;
      RECT 4.410 12.180 10.130 17.900 ;
      RECT 4.410 19.700 10.130 25.420 ;
      RECT 4.410 30.960 10.130 36.680 ;
      RECT 4.410 30.960 10.130 38.720 ;
      RECT 6.450 17.900 8.090 19.700 ;
      RECT 10.130 4.080 11.930 5.720 ;
      RECT 10.130 14.220 11.930 15.860 ;
      RECT 10.130 21.740 11.930 23.380 ;
      RECT 10.130 33.000 11.930 34.640 ;
      RECT 11.930 0.000 17.650 7.760 ;
      RECT 11.930 2.040 17.650 7.760 ;
      RECT 11.930 12.180 17.650 17.900 ;
      RECT 11.930 19.700 17.650 25.420 ;
      RECT 11.930 30.960 17.650 36.680 ;
      RECT 11.930 30.960 17.650 38.720 ;
      RECT 13.970 7.760 15.610 12.180 ;
      RECT 13.970 17.900 15.610 19.700 ;
      RECT 13.970 25.420 15.610 30.960 ;
      RECT 17.650 4.080 19.450 5.720 ;
      RECT 17.650 14.220 19.450 15.860 ;
      RECT 17.650 21.740 19.450 23.380 ;
      RECT 17.650 33.000 19.450 34.640 ;
      RECT 19.450 0.000 25.170 7.760 ;
      RECT 19.450 2.040 25.170 7.760 ;
      RECT 19.450 12.180 25.170 17.900 ;
      RECT 19.450 19.700 25.170 25.420 ;
      RECT 19.450 30.960 25.170 36.680 ;
      RECT 19.450 30.960 25.170 38.720 ;
      RECT 21.490 7.760 23.130 12.180 ;
      RECT 21.490 17.900 23.130 19.700 ;
      RECT 21.490 25.420 23.130 30.960 ;
      RECT 25.170 4.080 26.970 5.720 ;
      RECT 25.170 14.220 26.970 15.860 ;
      RECT 25.170 21.740 26.970 23.380 ;
      RECT 25.170 33.000 26.970 34.640 ;
      RECT 26.970 0.000 32.690 7.760 ;
      RECT 26.970 2.040 32.690 7.760 ;
      RECT 26.970 12.180 32.690 17.900 ;
      RECT 26.970 19.700 32.690 25.420 ;
      RECT 26.970 30.960 32.690 36.680 ;
      RECT 26.970 30.960 32.690 38.720 ;
      RECT 29.010 7.760 30.650 12.180 ;
      RECT 29.010 17.900 30.650 19.700 ;
      RECT 29.010 25.420 30.650 30.960 ;
      RECT 32.690 4.080 34.490 5.720 ;
      RECT 32.690 14.220 34.490 15.860 ;
      RECT 32.690 21.740 34.490 23.380 ;
      RECT 32.690 33.000 34.490 34.640 ;
      RECT 34.490 0.000 40.210 7.760 ;
      RECT 34.490 2.040 40.210 7.760 ;
      RECT 34.490 12.180 40.210 17.900 ;
      RECT 34.490 19.700 40.210 25.420 ;
      RECT 34.490 30.960 40.210 36.680 ;
      RECT 34.490 30.960 40.210 38.720 ;
      RECT 36.530 7.760 38.170 12.180 ;
      RECT 36.530 17.900 38.170 19.700 ;
      RECT 36.530 25.420 38.170 30.960 ;
      RECT 40.210 4.080 42.010 5.720 ;
      RECT 40.210 14.220 42.010 15.860 ;
      RECT 40.210 21.740 42.010 23.380 ;
      RECT 40.210 33.000 42.010 34.640 ;
      RECT 42.010 0.000 47.730 7.760 ;
      RECT 42.010 2.040 47.730 7.760 ;
      RECT 42.010 12.180 47.730 17.900 ;
      RECT 42.010 12.180 49.770 17.900 ;
      RECT 42.010 19.700 47.730 25.420 ;
      RECT 42.010 19.700 49.770 25.420 ;
      RECT 42.010 30.960 47.730 36.680 ;
      RECT 42.010 30.960 47.730 38.720 ;
      RECT 44.050 17.900 45.690 19.700 ;
  END
END cap_array_1to3_w5p72_l5p72_d1

END LIBRARY
