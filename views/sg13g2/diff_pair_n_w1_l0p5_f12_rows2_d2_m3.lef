VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_n_w1_l0p5_f12_rows2_d2_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 17.020 BY 17.480 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.070 5.220 7.870 6.020 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.150 11.460 9.950 12.260 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.110 8.340 8.910 9.140 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.110 2.345 8.910 3.145 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.110 14.335 8.910 15.135 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 16.720 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 16.920 16.720 17.080 ;
      RECT 0.400 0.400 0.560 17.080 ;
      RECT 1.390 0.300 1.550 4.770 ;
      RECT 1.390 0.300 2.920 3.090 ;
      RECT 1.390 3.830 1.550 4.770 ;
      RECT 1.390 12.710 1.550 13.650 ;
      RECT 1.390 12.710 1.550 17.180 ;
      RECT 1.390 14.390 2.920 17.180 ;
      RECT 2.270 0.300 2.430 4.770 ;
      RECT 2.270 3.830 2.430 4.770 ;
      RECT 2.270 12.710 2.430 13.650 ;
      RECT 2.270 12.710 2.430 17.180 ;
      RECT 3.125 4.000 3.335 8.145 ;
      RECT 3.125 9.335 3.335 13.480 ;
      RECT 3.980 3.385 5.120 3.595 ;
      RECT 3.980 3.410 5.120 3.570 ;
      RECT 3.980 13.885 5.120 14.095 ;
      RECT 3.980 13.910 5.120 14.070 ;
      RECT 4.005 3.830 4.215 8.145 ;
      RECT 4.005 9.335 4.215 13.650 ;
      RECT 4.445 1.260 4.655 3.595 ;
      RECT 4.445 13.885 4.655 16.220 ;
      RECT 4.885 3.830 5.095 8.145 ;
      RECT 4.885 9.335 5.095 13.650 ;
      RECT 5.765 3.830 5.975 8.145 ;
      RECT 5.765 9.335 5.975 13.650 ;
      RECT 6.620 3.385 7.760 3.595 ;
      RECT 6.620 3.410 7.760 3.570 ;
      RECT 6.620 13.885 7.760 14.095 ;
      RECT 6.620 13.910 7.760 14.070 ;
      RECT 6.645 3.830 6.855 8.145 ;
      RECT 6.645 9.335 6.855 13.650 ;
      RECT 7.085 1.260 7.295 3.595 ;
      RECT 7.085 13.885 7.295 16.220 ;
      RECT 7.525 3.830 7.735 8.145 ;
      RECT 7.525 9.335 7.735 13.650 ;
      RECT 8.405 3.830 8.615 8.145 ;
      RECT 8.405 9.335 8.615 13.650 ;
      RECT 9.260 3.385 10.400 3.595 ;
      RECT 9.260 3.410 10.400 3.570 ;
      RECT 9.260 13.885 10.400 14.095 ;
      RECT 9.260 13.910 10.400 14.070 ;
      RECT 9.285 3.830 9.495 8.145 ;
      RECT 9.285 9.335 9.495 13.650 ;
      RECT 9.725 1.260 9.935 3.595 ;
      RECT 9.725 13.885 9.935 16.220 ;
      RECT 10.165 3.830 10.375 8.145 ;
      RECT 10.165 9.335 10.375 13.650 ;
      RECT 11.045 3.830 11.255 8.145 ;
      RECT 11.045 9.335 11.255 13.650 ;
      RECT 11.900 3.385 13.040 3.595 ;
      RECT 11.900 3.410 13.040 3.570 ;
      RECT 11.900 13.885 13.040 14.095 ;
      RECT 11.900 13.910 13.040 14.070 ;
      RECT 11.925 3.830 12.135 8.145 ;
      RECT 11.925 9.335 12.135 13.650 ;
      RECT 12.365 1.260 12.575 3.595 ;
      RECT 12.365 13.885 12.575 16.220 ;
      RECT 12.805 3.830 13.015 8.145 ;
      RECT 12.805 9.335 13.015 13.650 ;
      RECT 13.685 4.000 13.895 8.145 ;
      RECT 13.685 9.335 13.895 13.480 ;
      RECT 14.100 0.300 15.630 3.090 ;
      RECT 14.100 14.390 15.630 17.180 ;
      RECT 14.590 0.300 14.750 4.770 ;
      RECT 14.590 3.830 14.750 4.770 ;
      RECT 14.590 12.710 14.750 13.650 ;
      RECT 14.590 12.710 14.750 17.180 ;
      RECT 15.470 0.300 15.630 4.770 ;
      RECT 15.470 3.830 15.630 4.770 ;
      RECT 15.470 12.710 15.630 13.650 ;
      RECT 15.470 12.710 15.630 17.180 ;
      RECT 16.460 0.400 16.620 17.080 ;
    LAYER Metal2 ;
      RECT 1.260 5.220 15.760 6.020 ;
      RECT 1.260 6.260 15.760 7.060 ;
      RECT 1.260 7.300 15.760 8.100 ;
      RECT 1.260 9.380 15.760 10.180 ;
      RECT 1.260 10.420 15.760 11.220 ;
      RECT 1.260 11.460 15.760 12.260 ;
      RECT 3.405 1.305 13.615 2.105 ;
      RECT 3.405 2.345 13.615 3.145 ;
      RECT 3.405 14.335 13.615 15.135 ;
      RECT 3.405 15.375 13.615 16.175 ;
      RECT 8.110 2.345 8.910 3.145 ;
      RECT 8.110 14.335 8.910 15.135 ;
    LAYER Metal3 ;
      RECT 3.405 2.345 4.205 16.175 ;
      RECT 7.070 5.220 7.870 10.180 ;
      RECT 8.110 6.260 8.910 11.220 ;
      RECT 9.150 7.300 9.950 12.260 ;
      RECT 12.815 1.305 13.615 15.135 ;
  END
END diff_pair_n_w1_l0p5_f12_rows2_d2_m3

END LIBRARY
