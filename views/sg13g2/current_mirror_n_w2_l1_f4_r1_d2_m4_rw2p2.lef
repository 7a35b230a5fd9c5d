VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO current_mirror_n_w2_l1_f4_r1_d2_m4_rw2p2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 34.705 BY 13.685 ;
  PIN ref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 16.510 6.460 17.710 7.660 ;
    END
  END ref
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 16.510 7.900 17.710 9.100 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 16.510 9.340 17.710 10.540 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.420 34.405 2.380 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 11.305 34.405 13.265 ;
      RECT 0.420 0.420 2.380 13.265 ;
      RECT 3.230 0.300 5.510 3.330 ;
      RECT 3.230 4.060 3.390 6.020 ;
      RECT 3.230 4.060 3.390 13.385 ;
      RECT 4.610 4.060 4.770 6.020 ;
      RECT 4.610 4.060 4.770 13.385 ;
      RECT 5.965 4.570 6.175 10.585 ;
      RECT 7.320 3.625 31.605 3.835 ;
      RECT 7.320 3.650 26.900 3.810 ;
      RECT 7.345 4.060 7.555 9.145 ;
      RECT 8.725 4.060 8.935 10.585 ;
      RECT 10.105 4.060 10.315 9.145 ;
      RECT 11.485 4.060 11.695 10.585 ;
      RECT 12.865 4.060 13.075 7.705 ;
      RECT 14.245 4.060 14.455 10.585 ;
      RECT 15.625 4.060 15.835 7.705 ;
      RECT 17.005 4.060 17.215 10.585 ;
      RECT 18.385 4.060 18.595 7.705 ;
      RECT 19.765 4.060 19.975 10.585 ;
      RECT 21.145 4.060 21.355 7.705 ;
      RECT 22.525 4.060 22.735 10.585 ;
      RECT 23.905 4.060 24.115 9.145 ;
      RECT 25.285 4.060 25.495 10.585 ;
      RECT 26.665 4.060 26.875 9.145 ;
      RECT 28.045 4.570 28.255 10.585 ;
      RECT 28.710 0.300 30.990 3.330 ;
      RECT 29.450 4.060 29.610 6.020 ;
      RECT 29.450 4.060 29.610 13.385 ;
      RECT 30.830 4.060 30.990 6.020 ;
      RECT 30.830 4.060 30.990 13.385 ;
      RECT 32.325 0.420 34.285 13.265 ;
    LAYER Metal2 ;
      RECT 3.100 6.460 31.560 7.660 ;
      RECT 3.100 7.900 31.120 9.100 ;
      RECT 3.100 9.340 31.120 10.540 ;
      RECT 16.510 6.460 17.710 7.660 ;
      RECT 16.510 7.900 17.710 9.100 ;
      RECT 16.510 9.340 17.710 10.540 ;
      RECT 31.360 3.580 31.560 7.660 ;
    LAYER Metal3 ;
      RECT 16.510 6.460 17.710 7.660 ;
      RECT 16.510 7.900 17.710 9.100 ;
      RECT 16.510 9.340 17.710 10.540 ;
  END
END current_mirror_n_w2_l1_f4_r1_d2_m4_rw2p2

END LIBRARY
