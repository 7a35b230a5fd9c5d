VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_1to3_w4p85_l4p85_d1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 47.980 BY 32.570 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 7.175 0.370 7.915 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 47.610 7.175 47.980 7.915 ;
    END
  END b
  PIN common
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 5.880 0.710 10.450 5.280 ;
    END
  END common
  OBS
    LAYER met1 ;
      RECT 0.000 7.175 0.370 24.225 ;
      RECT 0.000 7.915 11.490 8.285 ;
      RECT 0.000 23.855 11.490 24.225 ;
      RECT 11.170 7.915 11.490 9.670 ;
      RECT 11.170 22.470 11.490 24.225 ;
      RECT 36.490 7.915 36.810 10.180 ;
      RECT 36.490 7.915 47.980 8.285 ;
      RECT 36.490 21.960 36.810 24.225 ;
      RECT 36.490 23.855 47.980 24.225 ;
      RECT 47.610 7.175 47.980 24.225 ;
    LAYER met2 ;
      RECT 11.170 9.300 36.050 9.670 ;
      RECT 11.170 22.470 36.050 22.840 ;
      RECT 11.930 9.810 36.810 10.180 ;
      RECT 11.930 21.960 36.810 22.330 ;
    LAYER met3 ;
      RECT 5.170 10.340 10.730 15.470 ;
      RECT 5.170 16.670 10.730 21.800 ;
      RECT 5.600 0.000 10.730 5.560 ;
      RECT 5.600 27.010 10.730 32.570 ;
      RECT 11.930 0.000 17.060 5.560 ;
      RECT 11.930 6.900 17.060 15.470 ;
      RECT 11.930 16.670 17.060 25.240 ;
      RECT 11.930 27.010 17.060 32.570 ;
      RECT 18.260 0.000 23.390 5.560 ;
      RECT 18.260 6.900 23.390 15.470 ;
      RECT 18.260 16.670 23.390 25.240 ;
      RECT 18.260 27.010 23.390 32.570 ;
      RECT 24.590 0.000 29.720 5.560 ;
      RECT 24.590 6.900 29.720 15.470 ;
      RECT 24.590 16.670 29.720 25.240 ;
      RECT 24.590 27.010 29.720 32.570 ;
      RECT 30.920 0.000 36.050 5.560 ;
      RECT 30.920 6.900 36.050 15.470 ;
      RECT 30.920 16.670 36.050 25.240 ;
      RECT 30.920 27.010 36.050 32.570 ;
      RECT 37.250 0.000 42.380 5.560 ;
      RECT 37.250 10.340 42.810 15.470 ;
      RECT 37.250 16.670 42.810 21.800 ;
      RECT 37.250 27.010 42.380 32.570 ;
    LAYER met4 ;
      RECT 5.195 10.415 10.590 15.395 ;
      RECT 5.195 16.745 10.590 21.725 ;
      RECT 5.675 0.025 10.655 5.420 ;
      RECT 5.675 27.150 10.655 32.545 ;
      RECT 5.740 0.570 10.590 5.420 ;
      RECT 5.740 10.480 10.590 15.330 ;
      RECT 5.740 16.810 10.590 21.660 ;
      RECT 5.740 27.150 10.590 32.000 ;
      RECT 7.560 15.330 8.770 16.810 ;
      RECT 10.590 2.390 12.070 3.600 ;
      RECT 10.590 12.300 12.070 13.510 ;
      RECT 10.590 18.630 12.070 19.840 ;
      RECT 10.590 28.970 12.070 30.180 ;
      RECT 12.005 0.025 16.985 5.420 ;
      RECT 12.005 27.150 16.985 32.545 ;
      RECT 12.070 0.570 16.920 5.420 ;
      RECT 12.070 10.480 16.920 15.330 ;
      RECT 12.070 16.810 16.920 21.660 ;
      RECT 12.070 27.150 16.920 32.000 ;
      RECT 13.890 5.420 15.100 10.480 ;
      RECT 13.890 15.330 15.100 16.810 ;
      RECT 13.890 21.660 15.100 27.150 ;
      RECT 16.920 2.390 18.400 3.600 ;
      RECT 16.920 12.300 18.400 13.510 ;
      RECT 16.920 18.630 18.400 19.840 ;
      RECT 16.920 28.970 18.400 30.180 ;
      RECT 18.335 0.025 23.315 5.420 ;
      RECT 18.335 27.150 23.315 32.545 ;
      RECT 18.400 0.570 23.250 5.420 ;
      RECT 18.400 10.480 23.250 15.330 ;
      RECT 18.400 16.810 23.250 21.660 ;
      RECT 18.400 27.150 23.250 32.000 ;
      RECT 20.220 5.420 21.430 10.480 ;
      RECT 20.220 15.330 21.430 16.810 ;
      RECT 20.220 21.660 21.430 27.150 ;
      RECT 23.250 2.390 24.730 3.600 ;
      RECT 23.250 12.300 24.730 13.510 ;
      RECT 23.250 18.630 24.730 19.840 ;
      RECT 23.250 28.970 24.730 30.180 ;
      RECT 24.665 0.025 29.645 5.420 ;
      RECT 24.665 27.150 29.645 32.545 ;
      RECT 24.730 0.570 29.580 5.420 ;
      RECT 24.730 10.480 29.580 15.330 ;
      RECT 24.730 16.810 29.580 21.660 ;
      RECT 24.730 27.150 29.580 32.000 ;
      RECT 26.550 5.420 27.760 10.480 ;
      RECT 26.550 15.330 27.760 16.810 ;
      RECT 26.550 21.660 27.760 27.150 ;
      RECT 29.580 2.390 31.060 3.600 ;
      RECT 29.580 12.300 31.060 13.510 ;
      RECT 29.580 18.630 31.060 19.840 ;
      RECT 29.580 28.970 31.060 30.180 ;
      RECT 30.995 0.025 35.975 5.420 ;
      RECT 30.995 27.150 35.975 32.545 ;
      RECT 31.060 0.570 35.910 5.420 ;
      RECT 31.060 10.480 35.910 15.330 ;
      RECT 31.060 16.810 35.910 21.660 ;
      RECT 31.060 27.150 35.910 32.000 ;
      RECT 32.880 5.420 34.090 10.480 ;
      RECT 32.880 15.330 34.090 16.810 ;
      RECT 32.880 21.660 34.090 27.150 ;
      RECT 35.910 2.390 37.390 3.600 ;
      RECT 35.910 12.300 37.390 13.510 ;
      RECT 35.910 18.630 37.390 19.840 ;
      RECT 35.910 28.970 37.390 30.180 ;
      RECT 37.325 0.025 42.305 5.420 ;
      RECT 37.325 27.150 42.305 32.545 ;
      RECT 37.390 0.570 42.240 5.420 ;
      RECT 37.390 10.415 42.785 15.395 ;
      RECT 37.390 10.480 42.240 15.330 ;
      RECT 37.390 16.745 42.785 21.725 ;
      RECT 37.390 16.810 42.240 21.660 ;
      RECT 37.390 27.150 42.240 32.000 ;
      RECT 39.210 15.330 40.420 16.810 ;
  END
END cap_array_1to3_w4p85_l4p85_d1

END LIBRARY
