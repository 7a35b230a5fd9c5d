VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_1to3_w4_l8_d1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 41.820 BY 47.840 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 11.715 0.290 12.295 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 41.530 11.715 41.820 12.295 ;
    END
  END b
  PIN common
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 4.830 2.460 7.990 9.620 ;
    END
  END common
  OBS
    LAYER Metal3 ;
      RECT 0.000 11.715 0.290 34.425 ;
      RECT 0.000 12.295 9.455 12.585 ;
      RECT 0.000 34.135 9.455 34.425 ;
      RECT 9.165 12.295 9.455 13.330 ;
      RECT 9.165 33.390 9.455 34.425 ;
      RECT 32.365 12.295 32.655 13.860 ;
      RECT 32.365 12.295 41.820 12.585 ;
      RECT 32.365 32.860 32.655 34.425 ;
      RECT 32.365 34.135 41.820 34.425 ;
      RECT 41.530 11.715 41.820 34.425 ;
    LAYER Metal4 ;
      RECT 9.165 13.040 32.210 13.330 ;
      RECT 9.165 33.390 32.210 33.680 ;
      RECT 9.610 13.570 32.655 13.860 ;
      RECT 9.610 32.860 32.655 33.150 ;
    LAYER Metal5 ;
      RECT 2.690 13.860 9.010 23.060 ;
      RECT 2.690 23.660 9.010 32.860 ;
      RECT 3.810 0.320 9.010 10.640 ;
      RECT 3.810 37.200 9.010 47.520 ;
      RECT 9.610 0.320 14.810 10.640 ;
      RECT 9.610 11.840 14.810 23.060 ;
      RECT 9.610 23.660 14.810 34.880 ;
      RECT 9.610 37.200 14.810 47.520 ;
      RECT 15.410 0.320 20.610 10.640 ;
      RECT 15.410 11.840 20.610 23.060 ;
      RECT 15.410 23.660 20.610 34.880 ;
      RECT 15.410 37.200 20.610 47.520 ;
      RECT 21.210 0.320 26.410 10.640 ;
      RECT 21.210 11.840 26.410 23.060 ;
      RECT 21.210 23.660 26.410 34.880 ;
      RECT 21.210 37.200 26.410 47.520 ;
      RECT 27.010 0.320 32.210 10.640 ;
      RECT 27.010 11.840 32.210 23.060 ;
      RECT 27.010 23.660 32.210 34.880 ;
      RECT 27.010 37.200 32.210 47.520 ;
      RECT 32.810 0.320 38.010 10.640 ;
      RECT 32.810 13.860 39.130 23.060 ;
      RECT 32.810 23.660 39.130 32.860 ;
      RECT 32.810 37.200 38.010 47.520 ;
    LAYER TopMetal1 ;
      RECT 2.370 14.460 8.410 22.460 ;
      RECT 2.370 24.260 8.410 32.260 ;
      RECT 4.410 0.000 8.410 10.040 ;
      RECT 4.410 2.040 8.410 10.040 ;
      RECT 4.410 14.460 8.410 22.460 ;
      RECT 4.410 24.260 8.410 32.260 ;
      RECT 4.410 37.800 8.410 45.800 ;
      RECT 4.410 37.800 8.410 47.840 ;
      RECT 5.590 22.460 7.230 24.260 ;
      RECT 8.410 5.220 10.210 6.860 ;
      RECT 8.410 17.640 10.210 19.280 ;
      RECT 8.410 27.440 10.210 29.080 ;
      RECT 8.410 40.980 10.210 42.620 ;
      RECT 10.210 0.000 14.210 10.040 ;
      RECT 10.210 2.040 14.210 10.040 ;
      RECT 10.210 14.460 14.210 22.460 ;
      RECT 10.210 24.260 14.210 32.260 ;
      RECT 10.210 37.800 14.210 45.800 ;
      RECT 10.210 37.800 14.210 47.840 ;
      RECT 11.390 10.040 13.030 14.460 ;
      RECT 11.390 22.460 13.030 24.260 ;
      RECT 11.390 32.260 13.030 37.800 ;
      RECT 14.210 5.220 16.010 6.860 ;
      RECT 14.210 17.640 16.010 19.280 ;
      RECT 14.210 27.440 16.010 29.080 ;
      RECT 14.210 40.980 16.010 42.620 ;
      RECT 16.010 0.000 20.010 10.040 ;
      RECT 16.010 2.040 20.010 10.040 ;
      RECT 16.010 14.460 20.010 22.460 ;
      RECT 16.010 24.260 20.010 32.260 ;
      RECT 16.010 37.800 20.010 45.800 ;
      RECT 16.010 37.800 20.010 47.840 ;
      RECT 17.190 10.040 18.830 14.460 ;
      RECT 17.190 22.460 18.830 24.260 ;
      RECT 17.190 32.260 18.830 37.800 ;
      RECT 20.010 5.220 21.810 6.860 ;
      RECT 20.010 17.640 21.810 19.280 ;
      RECT 20.010 27.440 21.810 29.080 ;
      RECT 20.010 40.980 21.810 42.620 ;
      RECT 21.810 0.000 25.810 10.040 ;
      RECT 21.810 2.040 25.810 10.040 ;
      RECT 21.810 14.460 25.810 22.460 ;
      RECT 21.810 24.260 25.810 32.260 ;
      RECT 21.810 37.800 25.810 45.800 ;
      RECT 21.810 37.800 25.810 47.840 ;
      RECT 22.990 10.040 24.630 14.460 ;
      RECT 22.990 22.460 24.630 24.260 ;
      RECT 22.990 32.260 24.630 37.800 ;
      RECT 25.810 5.220 27.610 6.860 ;
      RECT 25.810 17.640 27.610 19.280 ;
      RECT 25.810 27.440 27.610 29.080 ;
      RECT 25.810 40.980 27.610 42.620 ;
      RECT 27.610 0.000 31.610 10.040 ;
      RECT 27.610 2.040 31.610 10.040 ;
      RECT 27.610 14.460 31.610 22.460 ;
      RECT 27.610 24.260 31.610 32.260 ;
      RECT 27.610 37.800 31.610 45.800 ;
      RECT 27.610 37.800 31.610 47.840 ;
      RECT 28.790 10.040 30.430 14.460 ;
      RECT 28.790 22.460 30.430 24.260 ;
      RECT 28.790 32.260 30.430 37.800 ;
      RECT 31.610 5.220 33.410 6.860 ;
      RECT 31.610 17.640 33.410 19.280 ;
      RECT 31.610 27.440 33.410 29.080 ;
      RECT 31.610 40.980 33.410 42.620 ;
      RECT 33.410 0.000 37.410 10.040 ;
      RECT 33.410 2.040 37.410 10.040 ;
      RECT 33.410 14.460 37.410 22.460 ;
      RECT 33.410 14.460 39.450 22.460 ;
      RECT 33.410 24.260 37.410 32.260 ;
      RECT 33.410 24.260 39.450 32.260 ;
      RECT 33.410 37.800 37.410 45.800 ;
      RECT 33.410 37.800 37.410 47.840 ;
      RECT 34.590 22.460 36.230 24.260 ;
  END
END cap_array_1to3_w4_l8_d1

END LIBRARY
