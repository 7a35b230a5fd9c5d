VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_1to3_w5_l5_d2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 63.660 BY 51.680 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 16.635 0.290 17.215 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 63.370 16.635 63.660 17.215 ;
    END
  END b
  PIN common
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 4.830 2.460 8.990 6.620 ;
    END
  END common
  OBS
    LAYER Metal3 ;
      RECT 0.000 16.635 0.290 33.345 ;
      RECT 0.000 17.215 18.375 17.505 ;
      RECT 0.000 33.055 18.375 33.345 ;
      RECT 18.085 17.215 18.375 18.250 ;
      RECT 18.085 32.310 18.375 33.345 ;
      RECT 45.285 17.215 45.575 18.780 ;
      RECT 45.285 17.215 63.660 17.505 ;
      RECT 45.285 31.780 45.575 33.345 ;
      RECT 45.285 33.055 63.660 33.345 ;
      RECT 63.370 16.635 63.660 33.345 ;
    LAYER Metal4 ;
      RECT 18.085 17.960 45.130 18.250 ;
      RECT 18.085 32.310 45.130 32.600 ;
      RECT 18.530 18.490 45.575 18.780 ;
      RECT 18.530 31.780 45.575 32.070 ;
    LAYER Metal5 ;
      RECT 2.690 18.780 10.010 24.980 ;
      RECT 2.690 25.580 10.010 31.780 ;
      RECT 3.810 0.320 10.010 7.640 ;
      RECT 3.810 8.240 10.010 15.560 ;
      RECT 3.810 36.120 10.010 43.440 ;
      RECT 3.810 44.040 10.010 51.360 ;
      RECT 10.610 18.780 17.930 24.980 ;
      RECT 10.610 25.580 17.930 31.780 ;
      RECT 11.730 0.320 17.930 7.640 ;
      RECT 11.730 8.240 17.930 15.560 ;
      RECT 11.730 36.120 17.930 43.440 ;
      RECT 11.730 44.040 17.930 51.360 ;
      RECT 18.530 0.320 24.730 7.640 ;
      RECT 18.530 8.240 24.730 15.560 ;
      RECT 18.530 16.760 24.730 24.980 ;
      RECT 18.530 25.580 24.730 33.800 ;
      RECT 18.530 36.120 24.730 43.440 ;
      RECT 18.530 44.040 24.730 51.360 ;
      RECT 25.330 0.320 31.530 7.640 ;
      RECT 25.330 8.240 31.530 15.560 ;
      RECT 25.330 16.760 31.530 24.980 ;
      RECT 25.330 25.580 31.530 33.800 ;
      RECT 25.330 36.120 31.530 43.440 ;
      RECT 25.330 44.040 31.530 51.360 ;
      RECT 32.130 0.320 38.330 7.640 ;
      RECT 32.130 8.240 38.330 15.560 ;
      RECT 32.130 16.760 38.330 24.980 ;
      RECT 32.130 25.580 38.330 33.800 ;
      RECT 32.130 36.120 38.330 43.440 ;
      RECT 32.130 44.040 38.330 51.360 ;
      RECT 38.930 0.320 45.130 7.640 ;
      RECT 38.930 8.240 45.130 15.560 ;
      RECT 38.930 16.760 45.130 24.980 ;
      RECT 38.930 25.580 45.130 33.800 ;
      RECT 38.930 36.120 45.130 43.440 ;
      RECT 38.930 44.040 45.130 51.360 ;
      RECT 45.730 0.320 51.930 7.640 ;
      RECT 45.730 8.240 51.930 15.560 ;
      RECT 45.730 18.780 53.050 24.980 ;
      RECT 45.730 25.580 53.050 31.780 ;
      RECT 45.730 36.120 51.930 43.440 ;
      RECT 45.730 44.040 51.930 51.360 ;
      RECT 53.650 0.320 59.850 7.640 ;
      RECT 53.650 8.240 59.850 15.560 ;
      RECT 53.650 18.780 60.970 24.980 ;
      RECT 53.650 25.580 60.970 31.780 ;
      RECT 53.650 36.120 59.850 43.440 ;
      RECT 53.650 44.040 59.850 51.360 ;
    LAYER TopMetal1 ;
      RECT 2.370 19.380 9.410 24.380 ;
      RECT 2.370 26.180 9.410 31.180 ;
      RECT 4.410 0.000 9.410 7.040 ;
      RECT 4.410 2.040 9.410 7.040 ;
      RECT 4.410 7.040 9.410 9.960 ;
      RECT 4.410 7.920 9.410 14.960 ;
      RECT 4.410 9.960 9.410 14.960 ;
      RECT 4.410 19.380 9.410 24.380 ;
      RECT 4.410 26.180 9.410 31.180 ;
      RECT 4.410 36.720 9.410 41.720 ;
      RECT 4.410 36.720 9.410 43.760 ;
      RECT 4.410 41.720 9.410 44.640 ;
      RECT 4.410 44.640 9.410 49.640 ;
      RECT 4.410 44.640 9.410 51.680 ;
      RECT 6.090 7.040 7.730 9.960 ;
      RECT 6.090 24.380 7.730 26.180 ;
      RECT 6.090 41.720 7.730 44.640 ;
      RECT 9.410 3.720 12.330 5.360 ;
      RECT 9.410 11.640 12.330 13.280 ;
      RECT 9.410 19.380 12.330 24.380 ;
      RECT 9.410 21.060 12.330 22.700 ;
      RECT 9.410 26.180 12.330 31.180 ;
      RECT 9.410 27.860 12.330 29.500 ;
      RECT 9.410 38.400 12.330 40.040 ;
      RECT 9.410 46.320 12.330 47.960 ;
      RECT 10.290 19.380 17.330 24.380 ;
      RECT 10.290 26.180 17.330 31.180 ;
      RECT 12.330 0.000 17.330 7.040 ;
      RECT 12.330 2.040 17.330 7.040 ;
      RECT 12.330 7.040 17.330 9.960 ;
      RECT 12.330 7.920 17.330 14.960 ;
      RECT 12.330 9.960 17.330 14.960 ;
      RECT 12.330 19.380 17.330 24.380 ;
      RECT 12.330 26.180 17.330 31.180 ;
      RECT 12.330 36.720 17.330 41.720 ;
      RECT 12.330 36.720 17.330 43.760 ;
      RECT 12.330 41.720 17.330 44.640 ;
      RECT 12.330 44.640 17.330 49.640 ;
      RECT 12.330 44.640 17.330 51.680 ;
      RECT 14.010 7.040 15.650 9.960 ;
      RECT 14.010 24.380 15.650 26.180 ;
      RECT 14.010 41.720 15.650 44.640 ;
      RECT 17.330 3.720 19.130 5.360 ;
      RECT 17.330 11.640 19.130 13.280 ;
      RECT 17.330 21.060 19.130 22.700 ;
      RECT 17.330 27.860 19.130 29.500 ;
      RECT 17.330 38.400 19.130 40.040 ;
      RECT 17.330 46.320 19.130 47.960 ;
      RECT 19.130 0.000 24.130 7.040 ;
      RECT 19.130 2.040 24.130 7.040 ;
      RECT 19.130 7.040 24.130 9.960 ;
      RECT 19.130 7.920 24.130 14.960 ;
      RECT 19.130 9.960 24.130 14.960 ;
      RECT 19.130 19.380 24.130 24.380 ;
      RECT 19.130 26.180 24.130 31.180 ;
      RECT 19.130 36.720 24.130 41.720 ;
      RECT 19.130 36.720 24.130 43.760 ;
      RECT 19.130 41.720 24.130 44.640 ;
      RECT 19.130 44.640 24.130 49.640 ;
      RECT 19.130 44.640 24.130 51.680 ;
      RECT 20.810 7.040 22.450 9.960 ;
      RECT 20.810 14.960 22.450 19.380 ;
      RECT 20.810 24.380 22.450 26.180 ;
      RECT 20.810 31.180 22.450 36.720 ;
      RECT 20.810 41.720 22.450 44.640 ;
      RECT 24.130 3.720 25.930 5.360 ;
      RECT 24.130 11.640 25.930 13.280 ;
      RECT 24.130 21.060 25.930 22.700 ;
      RECT 24.130 27.860 25.930 29.500 ;
      RECT 24.130 38.400 25.930 40.040 ;
      RECT 24.130 46.320 25.930 47.960 ;
      RECT 25.930 0.000 30.930 7.040 ;
      RECT 25.930 2.040 30.930 7.040 ;
      RECT 25.930 7.040 30.930 9.960 ;
      RECT 25.930 7.920 30.930 14.960 ;
      RECT 25.930 9.960 30.930 14.960 ;
      RECT 25.930 19.380 30.930 24.380 ;
      RECT 25.930 26.180 30.930 31.180 ;
      RECT 25.930 36.720 30.930 41.720 ;
      RECT 25.930 36.720 30.930 43.760 ;
      RECT 25.930 41.720 30.930 44.640 ;
      RECT 25.930 44.640 30.930 49.640 ;
      RECT 25.930 44.640 30.930 51.680 ;
      RECT 27.610 7.040 29.250 9.960 ;
      RECT 27.610 14.960 29.250 19.380 ;
      RECT 27.610 24.380 29.250 26.180 ;
      RECT 27.610 31.180 29.250 36.720 ;
      RECT 27.610 41.720 29.250 44.640 ;
      RECT 30.930 3.720 32.730 5.360 ;
      RECT 30.930 11.640 32.730 13.280 ;
      RECT 30.930 21.060 32.730 22.700 ;
      RECT 30.930 27.860 32.730 29.500 ;
      RECT 30.930 38.400 32.730 40.040 ;
      RECT 30.930 46.320 32.730 47.960 ;
      RECT 32.730 0.000 37.730 7.040 ;
      RECT 32.730 2.040 37.730 7.040 ;
      RECT 32.730 7.040 37.730 9.960 ;
      RECT 32.730 7.920 37.730 14.960 ;
      RECT 32.730 9.960 37.730 14.960 ;
      RECT 32.730 19.380 37.730 24.380 ;
      RECT 32.730 26.180 37.730 31.180 ;
      RECT 32.730 36.720 37.730 41.720 ;
      RECT 32.730 36.720 37.730 43.760 ;
      RECT 32.730 41.720 37.730 44.640 ;
      RECT 32.730 44.640 37.730 49.640 ;
      RECT 32.730 44.640 37.730 51.680 ;
      RECT 34.410 7.040 36.050 9.960 ;
      RECT 34.410 14.960 36.050 19.380 ;
      RECT 34.410 24.380 36.050 26.180 ;
      RECT 34.410 31.180 36.050 36.720 ;
      RECT 34.410 41.720 36.050 44.640 ;
      RECT 37.730 3.720 39.530 5.360 ;
      RECT 37.730 11.640 39.530 13.280 ;
      RECT 37.730 21.060 39.530 22.700 ;
      RECT 37.730 27.860 39.530 29.500 ;
      RECT 37.730 38.400 39.530 40.040 ;
      RECT 37.730 46.320 39.530 47.960 ;
      RECT 39.530 0.000 44.530 7.040 ;
      RECT 39.530 2.040 44.530 7.040 ;
      RECT 39.530 7.040 44.530 9.960 ;
      RECT 39.530 7.920 44.530 14.960 ;
      RECT 39.530 9.960 44.530 14.960 ;
      RECT 39.530 19.380 44.530 24.380 ;
      RECT 39.530 26.180 44.530 31.180 ;
      RECT 39.530 36.720 44.530 41.720 ;
      RECT 39.530 36.720 44.530 43.760 ;
      RECT 39.530 41.720 44.530 44.640 ;
      RECT 39.530 44.640 44.530 49.640 ;
      RECT 39.530 44.640 44.530 51.680 ;
      RECT 41.210 7.040 42.850 9.960 ;
      RECT 41.210 14.960 42.850 19.380 ;
      RECT 41.210 24.380 42.850 26.180 ;
      RECT 41.210 31.180 42.850 36.720 ;
      RECT 41.210 41.720 42.850 44.640 ;
      RECT 44.530 3.720 46.330 5.360 ;
      RECT 44.530 11.640 46.330 13.280 ;
      RECT 44.530 21.060 46.330 22.700 ;
      RECT 44.530 27.860 46.330 29.500 ;
      RECT 44.530 38.400 46.330 40.040 ;
      RECT 44.530 46.320 46.330 47.960 ;
      RECT 46.330 0.000 51.330 7.040 ;
      RECT 46.330 2.040 51.330 7.040 ;
      RECT 46.330 7.040 51.330 9.960 ;
      RECT 46.330 7.920 51.330 14.960 ;
      RECT 46.330 9.960 51.330 14.960 ;
      RECT 46.330 19.380 51.330 24.380 ;
      RECT 46.330 19.380 53.370 24.380 ;
      RECT 46.330 26.180 51.330 31.180 ;
      RECT 46.330 26.180 53.370 31.180 ;
      RECT 46.330 36.720 51.330 41.720 ;
      RECT 46.330 36.720 51.330 43.760 ;
      RECT 46.330 41.720 51.330 44.640 ;
      RECT 46.330 44.640 51.330 49.640 ;
      RECT 46.330 44.640 51.330 51.680 ;
      RECT 48.010 7.040 49.650 9.960 ;
      RECT 48.010 24.380 49.650 26.180 ;
      RECT 48.010 41.720 49.650 44.640 ;
      RECT 51.330 3.720 54.250 5.360 ;
      RECT 51.330 11.640 54.250 13.280 ;
      RECT 51.330 19.380 54.250 24.380 ;
      RECT 51.330 21.060 54.250 22.700 ;
      RECT 51.330 26.180 54.250 31.180 ;
      RECT 51.330 27.860 54.250 29.500 ;
      RECT 51.330 38.400 54.250 40.040 ;
      RECT 51.330 46.320 54.250 47.960 ;
      RECT 54.250 0.000 59.250 7.040 ;
      RECT 54.250 2.040 59.250 7.040 ;
      RECT 54.250 7.040 59.250 9.960 ;
      RECT 54.250 7.920 59.250 14.960 ;
      RECT 54.250 9.960 59.250 14.960 ;
      RECT 54.250 19.380 59.250 24.380 ;
      RECT 54.250 19.380 61.290 24.380 ;
      RECT 54.250 26.180 59.250 31.180 ;
      RECT 54.250 26.180 61.290 31.180 ;
      RECT 54.250 36.720 59.250 41.720 ;
      RECT 54.250 36.720 59.250 43.760 ;
      RECT 54.250 41.720 59.250 44.640 ;
      RECT 54.250 44.640 59.250 49.640 ;
      RECT 54.250 44.640 59.250 51.680 ;
      RECT 55.930 7.040 57.570 9.960 ;
      RECT 55.930 24.380 57.570 26.180 ;
      RECT 55.930 41.720 57.570 44.640 ;
  END
END cap_array_1to3_w5_l5_d2

END LIBRARY
