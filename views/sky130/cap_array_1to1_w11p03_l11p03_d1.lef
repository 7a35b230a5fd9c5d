VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_1to1_w11p03_l11p03_d1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 60.040 BY 57.290 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 13.355 0.370 14.095 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 59.670 13.355 60.040 14.095 ;
    END
  END b
  PIN common
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 5.880 0.710 16.630 11.460 ;
    END
  END common
  OBS
    LAYER met1 ;
      RECT 0.000 13.355 0.370 42.765 ;
      RECT 0.000 14.095 17.670 14.465 ;
      RECT 0.000 42.395 17.670 42.765 ;
      RECT 17.350 14.095 17.670 15.850 ;
      RECT 17.350 41.010 17.670 42.765 ;
      RECT 42.370 14.095 42.690 16.360 ;
      RECT 42.370 14.095 60.040 14.465 ;
      RECT 42.370 40.500 42.690 42.765 ;
      RECT 42.370 42.395 60.040 42.765 ;
      RECT 59.670 13.355 60.040 42.765 ;
    LAYER met2 ;
      RECT 17.350 15.480 41.930 15.850 ;
      RECT 17.350 41.010 41.930 41.380 ;
      RECT 18.110 15.990 42.690 16.360 ;
      RECT 18.110 40.500 42.690 40.870 ;
    LAYER met3 ;
      RECT 5.170 16.520 16.910 27.830 ;
      RECT 5.170 29.030 16.910 40.340 ;
      RECT 5.600 0.000 16.910 11.740 ;
      RECT 5.600 45.550 16.910 57.290 ;
      RECT 18.110 0.000 29.420 11.740 ;
      RECT 18.110 13.080 29.420 27.830 ;
      RECT 18.110 29.030 29.420 43.780 ;
      RECT 18.110 45.550 29.420 57.290 ;
      RECT 30.620 0.000 41.930 11.740 ;
      RECT 30.620 13.080 41.930 27.830 ;
      RECT 30.620 29.030 41.930 43.780 ;
      RECT 30.620 45.550 41.930 57.290 ;
      RECT 43.130 0.000 54.440 11.740 ;
      RECT 43.130 16.520 54.870 27.830 ;
      RECT 43.130 29.030 54.870 40.340 ;
      RECT 43.130 45.550 54.440 57.290 ;
    LAYER met4 ;
      RECT 5.195 16.595 16.770 27.755 ;
      RECT 5.195 29.105 16.770 40.265 ;
      RECT 5.675 0.025 16.835 11.600 ;
      RECT 5.675 45.690 16.835 57.265 ;
      RECT 5.740 0.570 16.770 11.600 ;
      RECT 5.740 16.660 16.770 27.690 ;
      RECT 5.740 29.170 16.770 40.200 ;
      RECT 5.740 45.690 16.770 56.720 ;
      RECT 9.880 27.690 12.630 29.170 ;
      RECT 16.770 4.710 18.250 7.460 ;
      RECT 16.770 20.800 18.250 23.550 ;
      RECT 16.770 33.310 18.250 36.060 ;
      RECT 16.770 49.830 18.250 52.580 ;
      RECT 18.185 0.025 29.345 11.600 ;
      RECT 18.185 45.690 29.345 57.265 ;
      RECT 18.250 0.570 29.280 11.600 ;
      RECT 18.250 16.660 29.280 27.690 ;
      RECT 18.250 29.170 29.280 40.200 ;
      RECT 18.250 45.690 29.280 56.720 ;
      RECT 22.390 11.600 25.140 16.660 ;
      RECT 22.390 27.690 25.140 29.170 ;
      RECT 22.390 40.200 25.140 45.690 ;
      RECT 29.280 4.710 30.760 7.460 ;
      RECT 29.280 20.800 30.760 23.550 ;
      RECT 29.280 33.310 30.760 36.060 ;
      RECT 29.280 49.830 30.760 52.580 ;
      RECT 30.695 0.025 41.855 11.600 ;
      RECT 30.695 45.690 41.855 57.265 ;
      RECT 30.760 0.570 41.790 11.600 ;
      RECT 30.760 16.660 41.790 27.690 ;
      RECT 30.760 29.170 41.790 40.200 ;
      RECT 30.760 45.690 41.790 56.720 ;
      RECT 34.900 11.600 37.650 16.660 ;
      RECT 34.900 27.690 37.650 29.170 ;
      RECT 34.900 40.200 37.650 45.690 ;
      RECT 41.790 4.710 43.270 7.460 ;
      RECT 41.790 20.800 43.270 23.550 ;
      RECT 41.790 33.310 43.270 36.060 ;
      RECT 41.790 49.830 43.270 52.580 ;
      RECT 43.205 0.025 54.365 11.600 ;
      RECT 43.205 45.690 54.365 57.265 ;
      RECT 43.270 0.570 54.300 11.600 ;
      RECT 43.270 16.595 54.845 27.755 ;
      RECT 43.270 16.660 54.300 27.690 ;
      RECT 43.270 29.105 54.845 40.265 ;
      RECT 43.270 29.170 54.300 40.200 ;
      RECT 43.270 45.690 54.300 56.720 ;
      RECT 47.410 27.690 50.160 29.170 ;
  END
END cap_array_1to1_w11p03_l11p03_d1

END LIBRARY
