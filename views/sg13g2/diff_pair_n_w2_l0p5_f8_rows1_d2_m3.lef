VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_n_w2_l0p5_f8_rows1_d2_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 21.420 BY 11.400 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.310 6.220 11.110 7.020 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.310 7.260 11.110 8.060 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.310 9.340 11.110 10.140 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.310 2.345 11.110 3.145 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.310 1.305 11.110 2.105 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 21.120 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 10.840 21.120 11.000 ;
      RECT 0.400 0.400 0.560 11.000 ;
      RECT 1.390 0.300 1.550 5.780 ;
      RECT 1.390 0.300 2.920 3.090 ;
      RECT 1.390 3.820 1.550 5.780 ;
      RECT 2.270 0.300 2.430 5.780 ;
      RECT 2.270 3.820 2.430 5.780 ;
      RECT 3.125 4.330 3.335 9.145 ;
      RECT 3.980 3.385 6.000 3.595 ;
      RECT 3.980 3.410 6.000 3.570 ;
      RECT 4.005 3.820 4.215 9.145 ;
      RECT 4.885 1.260 5.095 3.595 ;
      RECT 4.885 3.820 5.095 9.145 ;
      RECT 5.765 3.820 5.975 9.145 ;
      RECT 6.645 3.820 6.855 9.145 ;
      RECT 7.500 3.385 9.520 3.595 ;
      RECT 7.500 3.410 9.520 3.570 ;
      RECT 7.525 3.820 7.735 9.145 ;
      RECT 8.405 1.260 8.615 3.595 ;
      RECT 8.405 3.820 8.615 9.145 ;
      RECT 9.285 3.820 9.495 9.145 ;
      RECT 10.165 4.330 10.375 9.145 ;
      RECT 10.490 3.410 10.930 3.570 ;
      RECT 10.630 0.300 10.790 3.570 ;
      RECT 11.045 4.330 11.255 9.145 ;
      RECT 11.900 3.385 13.920 3.595 ;
      RECT 11.900 3.410 13.920 3.570 ;
      RECT 11.925 3.820 12.135 9.145 ;
      RECT 12.805 1.260 13.015 3.595 ;
      RECT 12.805 3.820 13.015 9.145 ;
      RECT 13.685 3.820 13.895 9.145 ;
      RECT 14.565 3.820 14.775 9.145 ;
      RECT 15.420 3.385 17.440 3.595 ;
      RECT 15.420 3.410 17.440 3.570 ;
      RECT 15.445 3.820 15.655 9.145 ;
      RECT 16.325 1.260 16.535 3.595 ;
      RECT 16.325 3.820 16.535 9.145 ;
      RECT 17.205 3.820 17.415 9.145 ;
      RECT 18.085 4.330 18.295 9.145 ;
      RECT 18.500 0.300 20.030 3.090 ;
      RECT 18.990 0.300 19.150 5.780 ;
      RECT 18.990 3.820 19.150 5.780 ;
      RECT 19.870 0.300 20.030 5.780 ;
      RECT 19.870 3.820 20.030 5.780 ;
      RECT 20.860 0.400 21.020 11.000 ;
    LAYER Metal2 ;
      RECT 1.260 6.220 20.160 7.020 ;
      RECT 1.260 7.260 20.160 8.060 ;
      RECT 1.260 8.300 20.160 9.100 ;
      RECT 4.885 1.305 16.535 2.105 ;
      RECT 4.885 2.345 16.535 3.145 ;
      RECT 6.350 9.100 7.150 9.340 ;
      RECT 6.350 9.340 15.070 10.140 ;
      RECT 10.310 1.305 11.110 2.105 ;
      RECT 10.310 2.345 11.110 3.145 ;
      RECT 10.310 6.220 11.110 7.020 ;
      RECT 10.310 7.260 11.110 8.060 ;
      RECT 10.310 9.340 11.110 10.140 ;
      RECT 14.270 9.100 15.070 9.340 ;
  END
END diff_pair_n_w2_l0p5_f8_rows1_d2_m3

END LIBRARY
