VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_1to3_w5p065_l2p62_d3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 80.150 BY 48.480 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 17.415 0.290 17.995 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 79.860 17.415 80.150 17.995 ;
    END
  END b
  PIN common
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 4.830 2.460 9.055 4.240 ;
    END
  END common
  OBS
    LAYER Metal3 ;
      RECT 0.000 17.415 0.290 29.365 ;
      RECT 0.000 17.995 26.490 18.285 ;
      RECT 0.000 29.075 26.490 29.365 ;
      RECT 26.200 17.995 26.490 19.030 ;
      RECT 26.200 28.330 26.490 29.365 ;
      RECT 53.660 17.995 53.950 19.560 ;
      RECT 53.660 17.995 80.150 18.285 ;
      RECT 53.660 27.800 53.950 29.365 ;
      RECT 53.660 29.075 80.150 29.365 ;
      RECT 79.860 17.415 80.150 29.365 ;
    LAYER Metal4 ;
      RECT 26.200 18.740 53.505 19.030 ;
      RECT 26.200 28.330 53.505 28.620 ;
      RECT 26.645 19.270 53.950 19.560 ;
      RECT 26.645 27.800 53.950 28.090 ;
    LAYER Metal5 ;
      RECT 2.690 19.560 10.075 23.380 ;
      RECT 2.690 23.980 10.075 27.800 ;
      RECT 3.810 0.320 10.075 5.260 ;
      RECT 3.810 5.860 10.075 10.800 ;
      RECT 3.810 11.400 10.075 16.340 ;
      RECT 3.810 32.140 10.075 37.080 ;
      RECT 3.810 37.680 10.075 42.620 ;
      RECT 3.810 43.220 10.075 48.160 ;
      RECT 10.675 19.560 18.060 23.380 ;
      RECT 10.675 23.980 18.060 27.800 ;
      RECT 11.795 0.320 18.060 5.260 ;
      RECT 11.795 5.860 18.060 10.800 ;
      RECT 11.795 11.400 18.060 16.340 ;
      RECT 11.795 32.140 18.060 37.080 ;
      RECT 11.795 37.680 18.060 42.620 ;
      RECT 11.795 43.220 18.060 48.160 ;
      RECT 18.660 19.560 26.045 23.380 ;
      RECT 18.660 23.980 26.045 27.800 ;
      RECT 19.780 0.320 26.045 5.260 ;
      RECT 19.780 5.860 26.045 10.800 ;
      RECT 19.780 11.400 26.045 16.340 ;
      RECT 19.780 32.140 26.045 37.080 ;
      RECT 19.780 37.680 26.045 42.620 ;
      RECT 19.780 43.220 26.045 48.160 ;
      RECT 26.645 0.320 32.910 5.260 ;
      RECT 26.645 5.860 32.910 10.800 ;
      RECT 26.645 11.400 32.910 16.340 ;
      RECT 26.645 17.540 32.910 23.380 ;
      RECT 26.645 23.980 32.910 29.820 ;
      RECT 26.645 32.140 32.910 37.080 ;
      RECT 26.645 37.680 32.910 42.620 ;
      RECT 26.645 43.220 32.910 48.160 ;
      RECT 33.510 0.320 39.775 5.260 ;
      RECT 33.510 5.860 39.775 10.800 ;
      RECT 33.510 11.400 39.775 16.340 ;
      RECT 33.510 17.540 39.775 23.380 ;
      RECT 33.510 23.980 39.775 29.820 ;
      RECT 33.510 32.140 39.775 37.080 ;
      RECT 33.510 37.680 39.775 42.620 ;
      RECT 33.510 43.220 39.775 48.160 ;
      RECT 40.375 0.320 46.640 5.260 ;
      RECT 40.375 5.860 46.640 10.800 ;
      RECT 40.375 11.400 46.640 16.340 ;
      RECT 40.375 17.540 46.640 23.380 ;
      RECT 40.375 23.980 46.640 29.820 ;
      RECT 40.375 32.140 46.640 37.080 ;
      RECT 40.375 37.680 46.640 42.620 ;
      RECT 40.375 43.220 46.640 48.160 ;
      RECT 47.240 0.320 53.505 5.260 ;
      RECT 47.240 5.860 53.505 10.800 ;
      RECT 47.240 11.400 53.505 16.340 ;
      RECT 47.240 17.540 53.505 23.380 ;
      RECT 47.240 23.980 53.505 29.820 ;
      RECT 47.240 32.140 53.505 37.080 ;
      RECT 47.240 37.680 53.505 42.620 ;
      RECT 47.240 43.220 53.505 48.160 ;
      RECT 54.105 0.320 60.370 5.260 ;
      RECT 54.105 5.860 60.370 10.800 ;
      RECT 54.105 11.400 60.370 16.340 ;
      RECT 54.105 19.560 61.490 23.380 ;
      RECT 54.105 23.980 61.490 27.800 ;
      RECT 54.105 32.140 60.370 37.080 ;
      RECT 54.105 37.680 60.370 42.620 ;
      RECT 54.105 43.220 60.370 48.160 ;
      RECT 62.090 0.320 68.355 5.260 ;
      RECT 62.090 5.860 68.355 10.800 ;
      RECT 62.090 11.400 68.355 16.340 ;
      RECT 62.090 19.560 69.475 23.380 ;
      RECT 62.090 23.980 69.475 27.800 ;
      RECT 62.090 32.140 68.355 37.080 ;
      RECT 62.090 37.680 68.355 42.620 ;
      RECT 62.090 43.220 68.355 48.160 ;
      RECT 70.075 0.320 76.340 5.260 ;
      RECT 70.075 5.860 76.340 10.800 ;
      RECT 70.075 11.400 76.340 16.340 ;
      RECT 70.075 19.560 77.460 23.380 ;
      RECT 70.075 23.980 77.460 27.800 ;
      RECT 70.075 32.140 76.340 37.080 ;
      RECT 70.075 37.680 76.340 42.620 ;
      RECT 70.075 43.220 76.340 48.160 ;
    LAYER TopMetal1 ;
      RECT 2.370 20.160 9.475 22.780 ;
      RECT 2.370 24.580 9.475 27.200 ;
      RECT 4.410 0.000 9.475 4.660 ;
      RECT 4.410 2.040 9.475 4.660 ;
      RECT 4.410 4.660 9.475 7.580 ;
      RECT 4.410 5.540 9.475 10.200 ;
      RECT 4.410 7.580 9.475 10.200 ;
      RECT 4.410 10.200 9.475 13.120 ;
      RECT 4.410 11.080 9.475 15.740 ;
      RECT 4.410 13.120 9.475 15.740 ;
      RECT 4.410 20.160 9.475 22.780 ;
      RECT 4.410 24.580 9.475 27.200 ;
      RECT 4.410 32.740 9.475 35.360 ;
      RECT 4.410 32.740 9.475 37.400 ;
      RECT 4.410 35.360 9.475 38.280 ;
      RECT 4.410 38.280 9.475 40.900 ;
      RECT 4.410 38.280 9.475 42.940 ;
      RECT 4.410 40.900 9.475 43.820 ;
      RECT 4.410 43.820 9.475 46.440 ;
      RECT 4.410 43.820 9.475 48.480 ;
      RECT 6.120 4.660 7.760 7.580 ;
      RECT 6.120 10.200 7.760 13.120 ;
      RECT 6.120 22.780 7.760 24.580 ;
      RECT 6.120 35.360 7.760 38.280 ;
      RECT 6.120 40.900 7.760 43.820 ;
      RECT 9.475 2.530 12.395 4.170 ;
      RECT 9.475 8.070 12.395 9.710 ;
      RECT 9.475 13.610 12.395 15.250 ;
      RECT 9.475 20.160 12.395 22.780 ;
      RECT 9.475 20.650 12.395 22.290 ;
      RECT 9.475 24.580 12.395 27.200 ;
      RECT 9.475 25.070 12.395 26.710 ;
      RECT 9.475 33.230 12.395 34.870 ;
      RECT 9.475 38.770 12.395 40.410 ;
      RECT 9.475 44.310 12.395 45.950 ;
      RECT 10.355 20.160 17.460 22.780 ;
      RECT 10.355 24.580 17.460 27.200 ;
      RECT 12.395 0.000 17.460 4.660 ;
      RECT 12.395 2.040 17.460 4.660 ;
      RECT 12.395 4.660 17.460 7.580 ;
      RECT 12.395 5.540 17.460 10.200 ;
      RECT 12.395 7.580 17.460 10.200 ;
      RECT 12.395 10.200 17.460 13.120 ;
      RECT 12.395 11.080 17.460 15.740 ;
      RECT 12.395 13.120 17.460 15.740 ;
      RECT 12.395 20.160 17.460 22.780 ;
      RECT 12.395 24.580 17.460 27.200 ;
      RECT 12.395 32.740 17.460 35.360 ;
      RECT 12.395 32.740 17.460 37.400 ;
      RECT 12.395 35.360 17.460 38.280 ;
      RECT 12.395 38.280 17.460 40.900 ;
      RECT 12.395 38.280 17.460 42.940 ;
      RECT 12.395 40.900 17.460 43.820 ;
      RECT 12.395 43.820 17.460 46.440 ;
      RECT 12.395 43.820 17.460 48.480 ;
      RECT 14.105 4.660 15.745 7.580 ;
      RECT 14.105 10.200 15.745 13.120 ;
      RECT 14.105 22.780 15.745 24.580 ;
      RECT 14.105 35.360 15.745 38.280 ;
      RECT 14.105 40.900 15.745 43.820 ;
      RECT 17.460 2.530 20.380 4.170 ;
      RECT 17.460 8.070 20.380 9.710 ;
      RECT 17.460 13.610 20.380 15.250 ;
      RECT 17.460 20.160 20.380 22.780 ;
      RECT 17.460 20.650 20.380 22.290 ;
      RECT 17.460 24.580 20.380 27.200 ;
      RECT 17.460 25.070 20.380 26.710 ;
      RECT 17.460 33.230 20.380 34.870 ;
      RECT 17.460 38.770 20.380 40.410 ;
      RECT 17.460 44.310 20.380 45.950 ;
      RECT 18.340 20.160 25.445 22.780 ;
      RECT 18.340 24.580 25.445 27.200 ;
      RECT 20.380 0.000 25.445 4.660 ;
      RECT 20.380 2.040 25.445 4.660 ;
      RECT 20.380 4.660 25.445 7.580 ;
      RECT 20.380 5.540 25.445 10.200 ;
      RECT 20.380 7.580 25.445 10.200 ;
      RECT 20.380 10.200 25.445 13.120 ;
      RECT 20.380 11.080 25.445 15.740 ;
      RECT 20.380 13.120 25.445 15.740 ;
      RECT 20.380 20.160 25.445 22.780 ;
      RECT 20.380 24.580 25.445 27.200 ;
      RECT 20.380 32.740 25.445 35.360 ;
      RECT 20.380 32.740 25.445 37.400 ;
      RECT 20.380 35.360 25.445 38.280 ;
      RECT 20.380 38.280 25.445 40.900 ;
      RECT 20.380 38.280 25.445 42.940 ;
      RECT 20.380 40.900 25.445 43.820 ;
      RECT 20.380 43.820 25.445 46.440 ;
      RECT 20.380 43.820 25.445 48.480 ;
      RECT 22.090 4.660 23.730 7.580 ;
      RECT 22.090 10.200 23.730 13.120 ;
      RECT 22.090 22.780 23.730 24.580 ;
      RECT 22.090 35.360 23.730 38.280 ;
      RECT 22.090 40.900 23.730 43.820 ;
      RECT 25.445 2.530 27.245 4.170 ;
      RECT 25.445 8.070 27.245 9.710 ;
      RECT 25.445 13.610 27.245 15.250 ;
      RECT 25.445 20.650 27.245 22.290 ;
      RECT 25.445 25.070 27.245 26.710 ;
      RECT 25.445 33.230 27.245 34.870 ;
      RECT 25.445 38.770 27.245 40.410 ;
      RECT 25.445 44.310 27.245 45.950 ;
      RECT 27.245 0.000 32.310 4.660 ;
      RECT 27.245 2.040 32.310 4.660 ;
      RECT 27.245 4.660 32.310 7.580 ;
      RECT 27.245 5.540 32.310 10.200 ;
      RECT 27.245 7.580 32.310 10.200 ;
      RECT 27.245 10.200 32.310 13.120 ;
      RECT 27.245 11.080 32.310 15.740 ;
      RECT 27.245 13.120 32.310 15.740 ;
      RECT 27.245 20.160 32.310 22.780 ;
      RECT 27.245 24.580 32.310 27.200 ;
      RECT 27.245 32.740 32.310 35.360 ;
      RECT 27.245 32.740 32.310 37.400 ;
      RECT 27.245 35.360 32.310 38.280 ;
      RECT 27.245 38.280 32.310 40.900 ;
      RECT 27.245 38.280 32.310 42.940 ;
      RECT 27.245 40.900 32.310 43.820 ;
      RECT 27.245 43.820 32.310 46.440 ;
      RECT 27.245 43.820 32.310 48.480 ;
      RECT 28.955 4.660 30.595 7.580 ;
      RECT 28.955 10.200 30.595 13.120 ;
      RECT 28.955 15.740 30.595 20.160 ;
      RECT 28.955 22.780 30.595 24.580 ;
      RECT 28.955 27.200 30.595 32.740 ;
      RECT 28.955 35.360 30.595 38.280 ;
      RECT 28.955 40.900 30.595 43.820 ;
      RECT 32.310 2.530 34.110 4.170 ;
      RECT 32.310 8.070 34.110 9.710 ;
      RECT 32.310 13.610 34.110 15.250 ;
      RECT 32.310 20.650 34.110 22.290 ;
      RECT 32.310 25.070 34.110 26.710 ;
      RECT 32.310 33.230 34.110 34.870 ;
      RECT 32.310 38.770 34.110 40.410 ;
      RECT 32.310 44.310 34.110 45.950 ;
      RECT 34.110 0.000 39.175 4.660 ;
      RECT 34.110 2.040 39.175 4.660 ;
      RECT 34.110 4.660 39.175 7.580 ;
      RECT 34.110 5.540 39.175 10.200 ;
      RECT 34.110 7.580 39.175 10.200 ;
      RECT 34.110 10.200 39.175 13.120 ;
      RECT 34.110 11.080 39.175 15.740 ;
      RECT 34.110 13.120 39.175 15.740 ;
      RECT 34.110 20.160 39.175 22.780 ;
      RECT 34.110 24.580 39.175 27.200 ;
      RECT 34.110 32.740 39.175 35.360 ;
      RECT 34.110 32.740 39.175 37.400 ;
      RECT 34.110 35.360 39.175 38.280 ;
      RECT 34.110 38.280 39.175 40.900 ;
      RECT 34.110 38.280 39.175 42.940 ;
      RECT 34.110 40.900 39.175 43.820 ;
      RECT 34.110 43.820 39.175 46.440 ;
      RECT 34.110 43.820 39.175 48.480 ;
      RECT 35.820 4.660 37.460 7.580 ;
      RECT 35.820 10.200 37.460 13.120 ;
      RECT 35.820 15.740 37.460 20.160 ;
      RECT 35.820 22.780 37.460 24.580 ;
      RECT 35.820 27.200 37.460 32.740 ;
      RECT 35.820 35.360 37.460 38.280 ;
      RECT 35.820 40.900 37.460 43.820 ;
      RECT 39.175 2.530 40.975 4.170 ;
      RECT 39.175 8.070 40.975 9.710 ;
      RECT 39.175 13.610 40.975 15.250 ;
      RECT 39.175 20.650 40.975 22.290 ;
      RECT 39.175 25.070 40.975 26.710 ;
      RECT 39.175 33.230 40.975 34.870 ;
      RECT 39.175 38.770 40.975 40.410 ;
      RECT 39.175 44.310 40.975 45.950 ;
      RECT 40.975 0.000 46.040 4.660 ;
      RECT 40.975 2.040 46.040 4.660 ;
      RECT 40.975 4.660 46.040 7.580 ;
      RECT 40.975 5.540 46.040 10.200 ;
      RECT 40.975 7.580 46.040 10.200 ;
      RECT 40.975 10.200 46.040 13.120 ;
      RECT 40.975 11.080 46.040 15.740 ;
      RECT 40.975 13.120 46.040 15.740 ;
      RECT 40.975 20.160 46.040 22.780 ;
      RECT 40.975 24.580 46.040 27.200 ;
      RECT 40.975 32.740 46.040 35.360 ;
      RECT 40.975 32.740 46.040 37.400 ;
      RECT 40.975 35.360 46.040 38.280 ;
      RECT 40.975 38.280 46.040 40.900 ;
      RECT 40.975 38.280 46.040 42.940 ;
      RECT 40.975 40.900 46.040 43.820 ;
      RECT 40.975 43.820 46.040 46.440 ;
      RECT 40.975 43.820 46.040 48.480 ;
      RECT 42.685 4.660 44.325 7.580 ;
      RECT 42.685 10.200 44.325 13.120 ;
      RECT 42.685 15.740 44.325 20.160 ;
      RECT 42.685 22.780 44.325 24.580 ;
      RECT 42.685 27.200 44.325 32.740 ;
      RECT 42.685 35.360 44.325 38.280 ;
      RECT 42.685 40.900 44.325 43.820 ;
      RECT 46.040 2.530 47.840 4.170 ;
      RECT 46.040 8.070 47.840 9.710 ;
      RECT 46.040 13.610 47.840 15.250 ;
      RECT 46.040 20.650 47.840 22.290 ;
      RECT 46.040 25.070 47.840 26.710 ;
      RECT 46.040 33.230 47.840 34.870 ;
      RECT 46.040 38.770 47.840 40.410 ;
      RECT 46.040 44.310 47.840 45.950 ;
      RECT 47.840 0.000 52.905 4.660 ;
      RECT 47.840 2.040 52.905 4.660 ;
      RECT 47.840 4.660 52.905 7.580 ;
      RECT 47.840 5.540 52.905 10.200 ;
      RECT 47.840 7.580 52.905 10.200 ;
      RECT 47.840 10.200 52.905 13.120 ;
      RECT 47.840 11.080 52.905 15.740 ;
      RECT 47.840 13.120 52.905 15.740 ;
      RECT 47.840 20.160 52.905 22.780 ;
      RECT 47.840 24.580 52.905 27.200 ;
      RECT 47.840 32.740 52.905 35.360 ;
      RECT 47.840 32.740 52.905 37.400 ;
      RECT 47.840 35.360 52.905 38.280 ;
      RECT 47.840 38.280 52.905 40.900 ;
      RECT 47.840 38.280 52.905 42.940 ;
      RECT 47.840 40.900 52.905 43.820 ;
      RECT 47.840 43.820 52.905 46.440 ;
      RECT 47.840 43.820 52.905 48.480 ;
      RECT 49.550 4.660 51.190 7.580 ;
      RECT 49.550 10.200 51.190 13.120 ;
      RECT 49.550 15.740 51.190 20.160 ;
      RECT 49.550 22.780 51.190 24.580 ;
      RECT 49.550 27.200 51.190 32.740 ;
      RECT 49.550 35.360 51.190 38.280 ;
      RECT 49.550 40.900 51.190 43.820 ;
      RECT 52.905 2.530 54.705 4.170 ;
      RECT 52.905 8.070 54.705 9.710 ;
      RECT 52.905 13.610 54.705 15.250 ;
      RECT 52.905 20.650 54.705 22.290 ;
      RECT 52.905 25.070 54.705 26.710 ;
      RECT 52.905 33.230 54.705 34.870 ;
      RECT 52.905 38.770 54.705 40.410 ;
      RECT 52.905 44.310 54.705 45.950 ;
      RECT 54.705 0.000 59.770 4.660 ;
      RECT 54.705 2.040 59.770 4.660 ;
      RECT 54.705 4.660 59.770 7.580 ;
      RECT 54.705 5.540 59.770 10.200 ;
      RECT 54.705 7.580 59.770 10.200 ;
      RECT 54.705 10.200 59.770 13.120 ;
      RECT 54.705 11.080 59.770 15.740 ;
      RECT 54.705 13.120 59.770 15.740 ;
      RECT 54.705 20.160 59.770 22.780 ;
      RECT 54.705 20.160 61.810 22.780 ;
      RECT 54.705 24.580 59.770 27.200 ;
      RECT 54.705 24.580 61.810 27.200 ;
      RECT 54.705 32.740 59.770 35.360 ;
      RECT 54.705 32.740 59.770 37.400 ;
      RECT 54.705 35.360 59.770 38.280 ;
      RECT 54.705 38.280 59.770 40.900 ;
      RECT 54.705 38.280 59.770 42.940 ;
      RECT 54.705 40.900 59.770 43.820 ;
      RECT 54.705 43.820 59.770 46.440 ;
      RECT 54.705 43.820 59.770 48.480 ;
      RECT 56.415 4.660 58.055 7.580 ;
      RECT 56.415 10.200 58.055 13.120 ;
      RECT 56.415 22.780 58.055 24.580 ;
      RECT 56.415 35.360 58.055 38.280 ;
      RECT 56.415 40.900 58.055 43.820 ;
      RECT 59.770 2.530 62.690 4.170 ;
      RECT 59.770 8.070 62.690 9.710 ;
      RECT 59.770 13.610 62.690 15.250 ;
      RECT 59.770 20.160 62.690 22.780 ;
      RECT 59.770 20.650 62.690 22.290 ;
      RECT 59.770 24.580 62.690 27.200 ;
      RECT 59.770 25.070 62.690 26.710 ;
      RECT 59.770 33.230 62.690 34.870 ;
      RECT 59.770 38.770 62.690 40.410 ;
      RECT 59.770 44.310 62.690 45.950 ;
      RECT 62.690 0.000 67.755 4.660 ;
      RECT 62.690 2.040 67.755 4.660 ;
      RECT 62.690 4.660 67.755 7.580 ;
      RECT 62.690 5.540 67.755 10.200 ;
      RECT 62.690 7.580 67.755 10.200 ;
      RECT 62.690 10.200 67.755 13.120 ;
      RECT 62.690 11.080 67.755 15.740 ;
      RECT 62.690 13.120 67.755 15.740 ;
      RECT 62.690 20.160 67.755 22.780 ;
      RECT 62.690 20.160 69.795 22.780 ;
      RECT 62.690 24.580 67.755 27.200 ;
      RECT 62.690 24.580 69.795 27.200 ;
      RECT 62.690 32.740 67.755 35.360 ;
      RECT 62.690 32.740 67.755 37.400 ;
      RECT 62.690 35.360 67.755 38.280 ;
      RECT 62.690 38.280 67.755 40.900 ;
      RECT 62.690 38.280 67.755 42.940 ;
      RECT 62.690 40.900 67.755 43.820 ;
      RECT 62.690 43.820 67.755 46.440 ;
      RECT 62.690 43.820 67.755 48.480 ;
      RECT 64.400 4.660 66.040 7.580 ;
      RECT 64.400 10.200 66.040 13.120 ;
      RECT 64.400 22.780 66.040 24.580 ;
      RECT 64.400 35.360 66.040 38.280 ;
      RECT 64.400 40.900 66.040 43.820 ;
      RECT 67.755 2.530 70.675 4.170 ;
      RECT 67.755 8.070 70.675 9.710 ;
      RECT 67.755 13.610 70.675 15.250 ;
      RECT 67.755 20.160 70.675 22.780 ;
      RECT 67.755 20.650 70.675 22.290 ;
      RECT 67.755 24.580 70.675 27.200 ;
      RECT 67.755 25.070 70.675 26.710 ;
      RECT 67.755 33.230 70.675 34.870 ;
      RECT 67.755 38.770 70.675 40.410 ;
      RECT 67.755 44.310 70.675 45.950 ;
      RECT 70.675 0.000 75.740 4.660 ;
      RECT 70.675 2.040 75.740 4.660 ;
      RECT 70.675 4.660 75.740 7.580 ;
      RECT 70.675 5.540 75.740 10.200 ;
      RECT 70.675 7.580 75.740 10.200 ;
      RECT 70.675 10.200 75.740 13.120 ;
      RECT 70.675 11.080 75.740 15.740 ;
      RECT 70.675 13.120 75.740 15.740 ;
      RECT 70.675 20.160 75.740 22.780 ;
      RECT 70.675 20.160 77.780 22.780 ;
      RECT 70.675 24.580 75.740 27.200 ;
      RECT 70.675 24.580 77.780 27.200 ;
      RECT 70.675 32.740 75.740 35.360 ;
      RECT 70.675 32.740 75.740 37.400 ;
      RECT 70.675 35.360 75.740 38.280 ;
      RECT 70.675 38.280 75.740 40.900 ;
      RECT 70.675 38.280 75.740 42.940 ;
      RECT 70.675 40.900 75.740 43.820 ;
      RECT 70.675 43.820 75.740 46.440 ;
      RECT 70.675 43.820 75.740 48.480 ;
      RECT 72.385 4.660 74.025 7.580 ;
      RECT 72.385 10.200 74.025 13.120 ;
      RECT 72.385 22.780 74.025 24.580 ;
      RECT 72.385 35.360 74.025 38.280 ;
      RECT 72.385 40.900 74.025 43.820 ;
  END
END cap_array_1to3_w5p065_l2p62_d3

END LIBRARY
