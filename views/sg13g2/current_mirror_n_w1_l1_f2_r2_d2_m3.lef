VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO current_mirror_n_w1_l1_f2_r2_d2_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 25.505 BY 7.805 ;
  PIN ref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.110 3.620 12.910 4.420 ;
    END
  END ref
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.110 4.660 12.910 5.460 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.110 5.700 12.910 6.500 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 25.205 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 7.245 25.205 7.405 ;
      RECT 0.400 0.400 0.560 7.405 ;
      RECT 1.390 0.300 3.670 1.490 ;
      RECT 1.390 2.230 1.550 3.170 ;
      RECT 1.390 2.230 1.550 7.505 ;
      RECT 2.770 2.230 2.930 3.170 ;
      RECT 2.770 2.230 2.930 7.505 ;
      RECT 4.125 2.400 4.335 6.545 ;
      RECT 5.480 1.785 24.245 1.995 ;
      RECT 5.480 1.810 19.540 1.970 ;
      RECT 5.505 2.230 5.715 5.505 ;
      RECT 6.885 2.230 7.095 6.545 ;
      RECT 8.265 2.230 8.475 5.505 ;
      RECT 9.645 2.230 9.855 6.545 ;
      RECT 11.025 2.230 11.235 4.465 ;
      RECT 12.405 2.230 12.615 6.545 ;
      RECT 13.785 2.230 13.995 4.465 ;
      RECT 15.165 2.230 15.375 6.545 ;
      RECT 16.545 2.230 16.755 5.505 ;
      RECT 17.925 2.230 18.135 6.545 ;
      RECT 19.305 2.230 19.515 5.505 ;
      RECT 20.685 2.400 20.895 6.545 ;
      RECT 21.350 0.300 23.630 1.490 ;
      RECT 22.090 2.230 22.250 3.170 ;
      RECT 22.090 2.230 22.250 7.505 ;
      RECT 23.470 2.230 23.630 3.170 ;
      RECT 23.470 2.230 23.630 7.505 ;
      RECT 24.945 0.400 25.105 7.405 ;
    LAYER Metal2 ;
      RECT 1.260 3.620 24.200 4.420 ;
      RECT 1.260 4.660 23.760 5.460 ;
      RECT 1.260 5.700 23.760 6.500 ;
      RECT 12.110 3.620 12.910 4.420 ;
      RECT 12.110 4.660 12.910 5.460 ;
      RECT 12.110 5.700 12.910 6.500 ;
      RECT 24.000 1.740 24.200 4.420 ;
  END
END current_mirror_n_w1_l1_f2_r2_d2_m3

END LIBRARY
