VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_n_w3_l0p5_f5_d1_m3_rw1p8
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 12.940 BY 11.710 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.550 7.125 7.350 7.925 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.550 8.165 7.350 8.965 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.700 2.700 3.500 3.500 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 12.640 2.000 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 9.710 12.640 11.310 ;
      RECT 0.400 0.400 2.000 11.310 ;
      RECT 2.700 2.700 3.500 3.500 ;
      RECT 2.700 3.290 8.400 3.500 ;
      RECT 3.790 0.300 4.440 2.995 ;
      RECT 3.790 3.885 3.950 6.525 ;
      RECT 3.790 3.885 3.950 11.410 ;
      RECT 4.645 4.565 4.855 9.010 ;
      RECT 5.500 3.315 8.400 3.475 ;
      RECT 5.525 3.885 5.735 7.970 ;
      RECT 6.405 3.885 6.615 9.010 ;
      RECT 7.285 3.885 7.495 7.970 ;
      RECT 8.165 3.885 8.375 9.010 ;
      RECT 9.045 4.565 9.255 7.970 ;
      RECT 9.460 0.300 10.110 2.995 ;
      RECT 9.950 3.885 10.110 6.525 ;
      RECT 9.950 3.885 10.110 11.410 ;
      RECT 10.940 0.400 12.540 11.310 ;
    LAYER Metal2 ;
      RECT 2.700 2.700 3.500 3.500 ;
      RECT 3.660 7.125 10.240 7.925 ;
      RECT 3.660 8.165 10.240 8.965 ;
      RECT 6.550 7.125 7.350 7.925 ;
      RECT 6.550 8.165 7.350 8.965 ;
  END
END mos_n_w3_l0p5_f5_d1_m3_rw1p8

END LIBRARY
