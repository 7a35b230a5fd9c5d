VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO current_mirror_n_w2_l0p5_f2_r4_d2_m4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 24.545 BY 10.005 ;
  PIN ref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 11.430 4.620 12.630 5.820 ;
    END
  END ref
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 11.430 6.060 12.630 7.260 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 11.430 7.500 12.630 8.700 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 24.245 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 9.445 24.245 9.605 ;
      RECT 0.400 0.400 0.560 9.605 ;
      RECT 1.390 0.300 2.920 1.490 ;
      RECT 1.390 2.220 1.550 4.180 ;
      RECT 1.390 2.220 1.550 9.705 ;
      RECT 2.270 2.220 2.430 4.180 ;
      RECT 2.270 2.220 2.430 9.705 ;
      RECT 3.125 2.730 3.335 8.745 ;
      RECT 3.980 1.785 23.285 1.995 ;
      RECT 3.980 1.810 20.080 1.970 ;
      RECT 4.005 2.220 4.215 7.305 ;
      RECT 4.885 2.220 5.095 8.745 ;
      RECT 5.765 2.220 5.975 7.305 ;
      RECT 6.645 2.220 6.855 8.745 ;
      RECT 7.525 2.220 7.735 7.305 ;
      RECT 8.405 2.220 8.615 8.745 ;
      RECT 9.285 2.220 9.495 7.305 ;
      RECT 10.165 2.220 10.375 8.745 ;
      RECT 11.045 2.220 11.255 5.865 ;
      RECT 11.925 2.220 12.135 8.745 ;
      RECT 12.805 2.220 13.015 5.865 ;
      RECT 13.685 2.220 13.895 8.745 ;
      RECT 14.565 2.220 14.775 7.305 ;
      RECT 15.445 2.220 15.655 8.745 ;
      RECT 16.325 2.220 16.535 7.305 ;
      RECT 17.205 2.220 17.415 8.745 ;
      RECT 18.085 2.220 18.295 7.305 ;
      RECT 18.965 2.220 19.175 8.745 ;
      RECT 19.845 2.220 20.055 7.305 ;
      RECT 20.725 2.730 20.935 8.745 ;
      RECT 21.140 0.300 22.670 1.490 ;
      RECT 21.630 2.220 21.790 4.180 ;
      RECT 21.630 2.220 21.790 9.705 ;
      RECT 22.510 2.220 22.670 4.180 ;
      RECT 22.510 2.220 22.670 9.705 ;
      RECT 23.985 0.400 24.145 9.605 ;
    LAYER Metal2 ;
      RECT 1.260 4.620 23.240 5.820 ;
      RECT 1.260 6.060 22.800 7.260 ;
      RECT 1.260 7.500 22.800 8.700 ;
      RECT 11.430 4.620 12.630 5.820 ;
      RECT 11.430 6.060 12.630 7.260 ;
      RECT 11.430 7.500 12.630 8.700 ;
      RECT 23.040 1.740 23.240 5.820 ;
    LAYER Metal3 ;
      RECT 11.430 4.620 12.630 5.820 ;
      RECT 11.430 6.060 12.630 7.260 ;
      RECT 11.430 7.500 12.630 8.700 ;
  END
END current_mirror_n_w2_l0p5_f2_r4_d2_m4

END LIBRARY
