VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_1to3_w3_l1p55_d3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 56.520 BY 33.210 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 10.795 0.370 11.535 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 56.150 10.795 56.520 11.535 ;
    END
  END b
  PIN common
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 5.880 0.710 8.600 1.980 ;
    END
  END common
  OBS
    LAYER met1 ;
      RECT 0.000 10.795 0.370 21.245 ;
      RECT 0.000 11.535 19.460 11.905 ;
      RECT 0.000 20.875 19.460 21.245 ;
      RECT 19.140 11.535 19.460 13.290 ;
      RECT 19.140 19.490 19.460 21.245 ;
      RECT 37.060 11.535 37.380 13.800 ;
      RECT 37.060 11.535 56.520 11.905 ;
      RECT 37.060 18.980 37.380 21.245 ;
      RECT 37.060 20.875 56.520 21.245 ;
      RECT 56.150 10.795 56.520 21.245 ;
    LAYER met2 ;
      RECT 19.140 12.920 36.620 13.290 ;
      RECT 19.140 19.490 36.620 19.860 ;
      RECT 19.900 13.430 37.380 13.800 ;
      RECT 19.900 18.980 37.380 19.350 ;
    LAYER met3 ;
      RECT 5.170 13.960 8.880 15.790 ;
      RECT 5.170 16.990 8.880 18.820 ;
      RECT 5.600 0.000 8.880 2.260 ;
      RECT 5.600 3.460 8.880 5.720 ;
      RECT 5.600 6.920 8.880 9.180 ;
      RECT 5.600 24.030 8.880 26.290 ;
      RECT 5.600 27.490 8.880 29.750 ;
      RECT 5.600 30.950 8.880 33.210 ;
      RECT 10.080 13.960 13.790 15.790 ;
      RECT 10.080 16.990 13.790 18.820 ;
      RECT 10.510 0.000 13.790 2.260 ;
      RECT 10.510 3.460 13.790 5.720 ;
      RECT 10.510 6.920 13.790 9.180 ;
      RECT 10.510 24.030 13.790 26.290 ;
      RECT 10.510 27.490 13.790 29.750 ;
      RECT 10.510 30.950 13.790 33.210 ;
      RECT 14.990 13.960 18.700 15.790 ;
      RECT 14.990 16.990 18.700 18.820 ;
      RECT 15.420 0.000 18.700 2.260 ;
      RECT 15.420 3.460 18.700 5.720 ;
      RECT 15.420 6.920 18.700 9.180 ;
      RECT 15.420 24.030 18.700 26.290 ;
      RECT 15.420 27.490 18.700 29.750 ;
      RECT 15.420 30.950 18.700 33.210 ;
      RECT 19.900 0.000 23.180 2.260 ;
      RECT 19.900 3.460 23.180 5.720 ;
      RECT 19.900 6.920 23.180 9.180 ;
      RECT 19.900 10.520 23.180 15.790 ;
      RECT 19.900 16.990 23.180 22.260 ;
      RECT 19.900 24.030 23.180 26.290 ;
      RECT 19.900 27.490 23.180 29.750 ;
      RECT 19.900 30.950 23.180 33.210 ;
      RECT 24.380 0.000 27.660 2.260 ;
      RECT 24.380 3.460 27.660 5.720 ;
      RECT 24.380 6.920 27.660 9.180 ;
      RECT 24.380 10.520 27.660 15.790 ;
      RECT 24.380 16.990 27.660 22.260 ;
      RECT 24.380 24.030 27.660 26.290 ;
      RECT 24.380 27.490 27.660 29.750 ;
      RECT 24.380 30.950 27.660 33.210 ;
      RECT 28.860 0.000 32.140 2.260 ;
      RECT 28.860 3.460 32.140 5.720 ;
      RECT 28.860 6.920 32.140 9.180 ;
      RECT 28.860 10.520 32.140 15.790 ;
      RECT 28.860 16.990 32.140 22.260 ;
      RECT 28.860 24.030 32.140 26.290 ;
      RECT 28.860 27.490 32.140 29.750 ;
      RECT 28.860 30.950 32.140 33.210 ;
      RECT 33.340 0.000 36.620 2.260 ;
      RECT 33.340 3.460 36.620 5.720 ;
      RECT 33.340 6.920 36.620 9.180 ;
      RECT 33.340 10.520 36.620 15.790 ;
      RECT 33.340 16.990 36.620 22.260 ;
      RECT 33.340 24.030 36.620 26.290 ;
      RECT 33.340 27.490 36.620 29.750 ;
      RECT 33.340 30.950 36.620 33.210 ;
      RECT 37.820 0.000 41.100 2.260 ;
      RECT 37.820 3.460 41.100 5.720 ;
      RECT 37.820 6.920 41.100 9.180 ;
      RECT 37.820 13.960 41.530 15.790 ;
      RECT 37.820 16.990 41.530 18.820 ;
      RECT 37.820 24.030 41.100 26.290 ;
      RECT 37.820 27.490 41.100 29.750 ;
      RECT 37.820 30.950 41.100 33.210 ;
      RECT 42.730 0.000 46.010 2.260 ;
      RECT 42.730 3.460 46.010 5.720 ;
      RECT 42.730 6.920 46.010 9.180 ;
      RECT 42.730 13.960 46.440 15.790 ;
      RECT 42.730 16.990 46.440 18.820 ;
      RECT 42.730 24.030 46.010 26.290 ;
      RECT 42.730 27.490 46.010 29.750 ;
      RECT 42.730 30.950 46.010 33.210 ;
      RECT 47.640 0.000 50.920 2.260 ;
      RECT 47.640 3.460 50.920 5.720 ;
      RECT 47.640 6.920 50.920 9.180 ;
      RECT 47.640 13.960 51.350 15.790 ;
      RECT 47.640 16.990 51.350 18.820 ;
      RECT 47.640 24.030 50.920 26.290 ;
      RECT 47.640 27.490 50.920 29.750 ;
      RECT 47.640 30.950 50.920 33.210 ;
    LAYER met4 ;
      RECT 5.195 14.035 8.740 15.715 ;
      RECT 5.195 17.065 8.740 18.745 ;
      RECT 5.675 0.025 8.805 2.120 ;
      RECT 5.675 3.485 8.805 5.580 ;
      RECT 5.675 6.945 8.805 9.040 ;
      RECT 5.675 24.170 8.805 26.265 ;
      RECT 5.675 27.630 8.805 29.725 ;
      RECT 5.675 31.090 8.805 33.185 ;
      RECT 5.740 0.570 8.740 2.120 ;
      RECT 5.740 4.030 8.740 5.580 ;
      RECT 5.740 7.490 8.740 9.040 ;
      RECT 5.740 14.100 8.740 15.650 ;
      RECT 5.740 17.130 8.740 18.680 ;
      RECT 5.740 24.170 8.740 25.720 ;
      RECT 5.740 27.630 8.740 29.180 ;
      RECT 5.740 31.090 8.740 32.640 ;
      RECT 7.050 2.120 7.430 4.030 ;
      RECT 7.050 5.580 7.430 7.490 ;
      RECT 7.050 15.650 7.430 17.130 ;
      RECT 7.050 25.720 7.430 27.630 ;
      RECT 7.050 29.180 7.430 31.090 ;
      RECT 8.740 1.155 10.650 1.535 ;
      RECT 8.740 4.615 10.650 4.995 ;
      RECT 8.740 8.075 10.650 8.455 ;
      RECT 8.740 14.685 10.650 15.065 ;
      RECT 8.740 17.715 10.650 18.095 ;
      RECT 8.740 24.755 10.650 25.135 ;
      RECT 8.740 28.215 10.650 28.595 ;
      RECT 8.740 31.675 10.650 32.055 ;
      RECT 10.105 14.035 13.650 15.715 ;
      RECT 10.105 17.065 13.650 18.745 ;
      RECT 10.585 0.025 13.715 2.120 ;
      RECT 10.585 3.485 13.715 5.580 ;
      RECT 10.585 6.945 13.715 9.040 ;
      RECT 10.585 24.170 13.715 26.265 ;
      RECT 10.585 27.630 13.715 29.725 ;
      RECT 10.585 31.090 13.715 33.185 ;
      RECT 10.650 0.570 13.650 2.120 ;
      RECT 10.650 4.030 13.650 5.580 ;
      RECT 10.650 7.490 13.650 9.040 ;
      RECT 10.650 14.100 13.650 15.650 ;
      RECT 10.650 17.130 13.650 18.680 ;
      RECT 10.650 24.170 13.650 25.720 ;
      RECT 10.650 27.630 13.650 29.180 ;
      RECT 10.650 31.090 13.650 32.640 ;
      RECT 11.960 2.120 12.340 4.030 ;
      RECT 11.960 5.580 12.340 7.490 ;
      RECT 11.960 15.650 12.340 17.130 ;
      RECT 11.960 25.720 12.340 27.630 ;
      RECT 11.960 29.180 12.340 31.090 ;
      RECT 13.650 1.155 15.560 1.535 ;
      RECT 13.650 4.615 15.560 4.995 ;
      RECT 13.650 8.075 15.560 8.455 ;
      RECT 13.650 14.685 15.560 15.065 ;
      RECT 13.650 17.715 15.560 18.095 ;
      RECT 13.650 24.755 15.560 25.135 ;
      RECT 13.650 28.215 15.560 28.595 ;
      RECT 13.650 31.675 15.560 32.055 ;
      RECT 15.015 14.035 18.560 15.715 ;
      RECT 15.015 17.065 18.560 18.745 ;
      RECT 15.495 0.025 18.625 2.120 ;
      RECT 15.495 3.485 18.625 5.580 ;
      RECT 15.495 6.945 18.625 9.040 ;
      RECT 15.495 24.170 18.625 26.265 ;
      RECT 15.495 27.630 18.625 29.725 ;
      RECT 15.495 31.090 18.625 33.185 ;
      RECT 15.560 0.570 18.560 2.120 ;
      RECT 15.560 4.030 18.560 5.580 ;
      RECT 15.560 7.490 18.560 9.040 ;
      RECT 15.560 14.100 18.560 15.650 ;
      RECT 15.560 17.130 18.560 18.680 ;
      RECT 15.560 24.170 18.560 25.720 ;
      RECT 15.560 27.630 18.560 29.180 ;
      RECT 15.560 31.090 18.560 32.640 ;
      RECT 16.870 2.120 17.250 4.030 ;
      RECT 16.870 5.580 17.250 7.490 ;
      RECT 16.870 15.650 17.250 17.130 ;
      RECT 16.870 25.720 17.250 27.630 ;
      RECT 16.870 29.180 17.250 31.090 ;
      RECT 18.560 1.155 20.040 1.535 ;
      RECT 18.560 4.615 20.040 4.995 ;
      RECT 18.560 8.075 20.040 8.455 ;
      RECT 18.560 14.685 20.040 15.065 ;
      RECT 18.560 17.715 20.040 18.095 ;
      RECT 18.560 24.755 20.040 25.135 ;
      RECT 18.560 28.215 20.040 28.595 ;
      RECT 18.560 31.675 20.040 32.055 ;
      RECT 19.975 0.025 23.105 2.120 ;
      RECT 19.975 3.485 23.105 5.580 ;
      RECT 19.975 6.945 23.105 9.040 ;
      RECT 19.975 24.170 23.105 26.265 ;
      RECT 19.975 27.630 23.105 29.725 ;
      RECT 19.975 31.090 23.105 33.185 ;
      RECT 20.040 0.570 23.040 2.120 ;
      RECT 20.040 4.030 23.040 5.580 ;
      RECT 20.040 7.490 23.040 9.040 ;
      RECT 20.040 14.100 23.040 15.650 ;
      RECT 20.040 17.130 23.040 18.680 ;
      RECT 20.040 24.170 23.040 25.720 ;
      RECT 20.040 27.630 23.040 29.180 ;
      RECT 20.040 31.090 23.040 32.640 ;
      RECT 21.350 2.120 21.730 4.030 ;
      RECT 21.350 5.580 21.730 7.490 ;
      RECT 21.350 9.040 21.730 14.100 ;
      RECT 21.350 15.650 21.730 17.130 ;
      RECT 21.350 18.680 21.730 24.170 ;
      RECT 21.350 25.720 21.730 27.630 ;
      RECT 21.350 29.180 21.730 31.090 ;
      RECT 23.040 1.155 24.520 1.535 ;
      RECT 23.040 4.615 24.520 4.995 ;
      RECT 23.040 8.075 24.520 8.455 ;
      RECT 23.040 14.685 24.520 15.065 ;
      RECT 23.040 17.715 24.520 18.095 ;
      RECT 23.040 24.755 24.520 25.135 ;
      RECT 23.040 28.215 24.520 28.595 ;
      RECT 23.040 31.675 24.520 32.055 ;
      RECT 24.455 0.025 27.585 2.120 ;
      RECT 24.455 3.485 27.585 5.580 ;
      RECT 24.455 6.945 27.585 9.040 ;
      RECT 24.455 24.170 27.585 26.265 ;
      RECT 24.455 27.630 27.585 29.725 ;
      RECT 24.455 31.090 27.585 33.185 ;
      RECT 24.520 0.570 27.520 2.120 ;
      RECT 24.520 4.030 27.520 5.580 ;
      RECT 24.520 7.490 27.520 9.040 ;
      RECT 24.520 14.100 27.520 15.650 ;
      RECT 24.520 17.130 27.520 18.680 ;
      RECT 24.520 24.170 27.520 25.720 ;
      RECT 24.520 27.630 27.520 29.180 ;
      RECT 24.520 31.090 27.520 32.640 ;
      RECT 25.830 2.120 26.210 4.030 ;
      RECT 25.830 5.580 26.210 7.490 ;
      RECT 25.830 9.040 26.210 14.100 ;
      RECT 25.830 15.650 26.210 17.130 ;
      RECT 25.830 18.680 26.210 24.170 ;
      RECT 25.830 25.720 26.210 27.630 ;
      RECT 25.830 29.180 26.210 31.090 ;
      RECT 27.520 1.155 29.000 1.535 ;
      RECT 27.520 4.615 29.000 4.995 ;
      RECT 27.520 8.075 29.000 8.455 ;
      RECT 27.520 14.685 29.000 15.065 ;
      RECT 27.520 17.715 29.000 18.095 ;
      RECT 27.520 24.755 29.000 25.135 ;
      RECT 27.520 28.215 29.000 28.595 ;
      RECT 27.520 31.675 29.000 32.055 ;
      RECT 28.935 0.025 32.065 2.120 ;
      RECT 28.935 3.485 32.065 5.580 ;
      RECT 28.935 6.945 32.065 9.040 ;
      RECT 28.935 24.170 32.065 26.265 ;
      RECT 28.935 27.630 32.065 29.725 ;
      RECT 28.935 31.090 32.065 33.185 ;
      RECT 29.000 0.570 32.000 2.120 ;
      RECT 29.000 4.030 32.000 5.580 ;
      RECT 29.000 7.490 32.000 9.040 ;
      RECT 29.000 14.100 32.000 15.650 ;
      RECT 29.000 17.130 32.000 18.680 ;
      RECT 29.000 24.170 32.000 25.720 ;
      RECT 29.000 27.630 32.000 29.180 ;
      RECT 29.000 31.090 32.000 32.640 ;
      RECT 30.310 2.120 30.690 4.030 ;
      RECT 30.310 5.580 30.690 7.490 ;
      RECT 30.310 9.040 30.690 14.100 ;
      RECT 30.310 15.650 30.690 17.130 ;
      RECT 30.310 18.680 30.690 24.170 ;
      RECT 30.310 25.720 30.690 27.630 ;
      RECT 30.310 29.180 30.690 31.090 ;
      RECT 32.000 1.155 33.480 1.535 ;
      RECT 32.000 4.615 33.480 4.995 ;
      RECT 32.000 8.075 33.480 8.455 ;
      RECT 32.000 14.685 33.480 15.065 ;
      RECT 32.000 17.715 33.480 18.095 ;
      RECT 32.000 24.755 33.480 25.135 ;
      RECT 32.000 28.215 33.480 28.595 ;
      RECT 32.000 31.675 33.480 32.055 ;
      RECT 33.415 0.025 36.545 2.120 ;
      RECT 33.415 3.485 36.545 5.580 ;
      RECT 33.415 6.945 36.545 9.040 ;
      RECT 33.415 24.170 36.545 26.265 ;
      RECT 33.415 27.630 36.545 29.725 ;
      RECT 33.415 31.090 36.545 33.185 ;
      RECT 33.480 0.570 36.480 2.120 ;
      RECT 33.480 4.030 36.480 5.580 ;
      RECT 33.480 7.490 36.480 9.040 ;
      RECT 33.480 14.100 36.480 15.650 ;
      RECT 33.480 17.130 36.480 18.680 ;
      RECT 33.480 24.170 36.480 25.720 ;
      RECT 33.480 27.630 36.480 29.180 ;
      RECT 33.480 31.090 36.480 32.640 ;
      RECT 34.790 2.120 35.170 4.030 ;
      RECT 34.790 5.580 35.170 7.490 ;
      RECT 34.790 9.040 35.170 14.100 ;
      RECT 34.790 15.650 35.170 17.130 ;
      RECT 34.790 18.680 35.170 24.170 ;
      RECT 34.790 25.720 35.170 27.630 ;
      RECT 34.790 29.180 35.170 31.090 ;
      RECT 36.480 1.155 37.960 1.535 ;
      RECT 36.480 4.615 37.960 4.995 ;
      RECT 36.480 8.075 37.960 8.455 ;
      RECT 36.480 14.685 37.960 15.065 ;
      RECT 36.480 17.715 37.960 18.095 ;
      RECT 36.480 24.755 37.960 25.135 ;
      RECT 36.480 28.215 37.960 28.595 ;
      RECT 36.480 31.675 37.960 32.055 ;
      RECT 37.895 0.025 41.025 2.120 ;
      RECT 37.895 3.485 41.025 5.580 ;
      RECT 37.895 6.945 41.025 9.040 ;
      RECT 37.895 24.170 41.025 26.265 ;
      RECT 37.895 27.630 41.025 29.725 ;
      RECT 37.895 31.090 41.025 33.185 ;
      RECT 37.960 0.570 40.960 2.120 ;
      RECT 37.960 4.030 40.960 5.580 ;
      RECT 37.960 7.490 40.960 9.040 ;
      RECT 37.960 14.035 41.505 15.715 ;
      RECT 37.960 14.100 40.960 15.650 ;
      RECT 37.960 17.065 41.505 18.745 ;
      RECT 37.960 17.130 40.960 18.680 ;
      RECT 37.960 24.170 40.960 25.720 ;
      RECT 37.960 27.630 40.960 29.180 ;
      RECT 37.960 31.090 40.960 32.640 ;
      RECT 39.270 2.120 39.650 4.030 ;
      RECT 39.270 5.580 39.650 7.490 ;
      RECT 39.270 15.650 39.650 17.130 ;
      RECT 39.270 25.720 39.650 27.630 ;
      RECT 39.270 29.180 39.650 31.090 ;
      RECT 40.960 1.155 42.870 1.535 ;
      RECT 40.960 4.615 42.870 4.995 ;
      RECT 40.960 8.075 42.870 8.455 ;
      RECT 40.960 14.685 42.870 15.065 ;
      RECT 40.960 17.715 42.870 18.095 ;
      RECT 40.960 24.755 42.870 25.135 ;
      RECT 40.960 28.215 42.870 28.595 ;
      RECT 40.960 31.675 42.870 32.055 ;
      RECT 42.805 0.025 45.935 2.120 ;
      RECT 42.805 3.485 45.935 5.580 ;
      RECT 42.805 6.945 45.935 9.040 ;
      RECT 42.805 24.170 45.935 26.265 ;
      RECT 42.805 27.630 45.935 29.725 ;
      RECT 42.805 31.090 45.935 33.185 ;
      RECT 42.870 0.570 45.870 2.120 ;
      RECT 42.870 4.030 45.870 5.580 ;
      RECT 42.870 7.490 45.870 9.040 ;
      RECT 42.870 14.035 46.415 15.715 ;
      RECT 42.870 14.100 45.870 15.650 ;
      RECT 42.870 17.065 46.415 18.745 ;
      RECT 42.870 17.130 45.870 18.680 ;
      RECT 42.870 24.170 45.870 25.720 ;
      RECT 42.870 27.630 45.870 29.180 ;
      RECT 42.870 31.090 45.870 32.640 ;
      RECT 44.180 2.120 44.560 4.030 ;
      RECT 44.180 5.580 44.560 7.490 ;
      RECT 44.180 15.650 44.560 17.130 ;
      RECT 44.180 25.720 44.560 27.630 ;
      RECT 44.180 29.180 44.560 31.090 ;
      RECT 45.870 1.155 47.780 1.535 ;
      RECT 45.870 4.615 47.780 4.995 ;
      RECT 45.870 8.075 47.780 8.455 ;
      RECT 45.870 14.685 47.780 15.065 ;
      RECT 45.870 17.715 47.780 18.095 ;
      RECT 45.870 24.755 47.780 25.135 ;
      RECT 45.870 28.215 47.780 28.595 ;
      RECT 45.870 31.675 47.780 32.055 ;
      RECT 47.715 0.025 50.845 2.120 ;
      RECT 47.715 3.485 50.845 5.580 ;
      RECT 47.715 6.945 50.845 9.040 ;
      RECT 47.715 24.170 50.845 26.265 ;
      RECT 47.715 27.630 50.845 29.725 ;
      RECT 47.715 31.090 50.845 33.185 ;
      RECT 47.780 0.570 50.780 2.120 ;
      RECT 47.780 4.030 50.780 5.580 ;
      RECT 47.780 7.490 50.780 9.040 ;
      RECT 47.780 14.035 51.325 15.715 ;
      RECT 47.780 14.100 50.780 15.650 ;
      RECT 47.780 17.065 51.325 18.745 ;
      RECT 47.780 17.130 50.780 18.680 ;
      RECT 47.780 24.170 50.780 25.720 ;
      RECT 47.780 27.630 50.780 29.180 ;
      RECT 47.780 31.090 50.780 32.640 ;
      RECT 49.090 2.120 49.470 4.030 ;
      RECT 49.090 5.580 49.470 7.490 ;
      RECT 49.090 15.650 49.470 17.130 ;
      RECT 49.090 25.720 49.470 27.630 ;
      RECT 49.090 29.180 49.470 31.090 ;
  END
END cap_array_1to3_w3_l1p55_d3

END LIBRARY
