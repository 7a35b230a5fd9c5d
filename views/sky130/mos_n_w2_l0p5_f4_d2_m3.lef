VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_n_w2_l0p5_f4_d2_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 8.955 BY 6.615 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.490 4.000 5.290 4.800 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.490 5.100 5.290 5.900 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.685 0.740 1.485 1.540 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.155 8.830 0.385 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.185 8.830 0.355 ;
      RECT 0.125 0.785 3.105 0.955 ;
      RECT 0.125 1.715 1.855 3.745 ;
      RECT 0.125 1.715 2.635 3.745 ;
      RECT 0.125 6.260 8.830 6.430 ;
      RECT 0.185 0.185 0.355 6.430 ;
      RECT 1.685 1.715 1.855 3.745 ;
      RECT 2.465 1.715 2.635 3.745 ;
      RECT 3.245 2.225 3.415 3.235 ;
      RECT 3.945 1.325 5.835 1.495 ;
      RECT 4.025 1.715 4.195 3.745 ;
      RECT 4.805 1.715 4.975 3.745 ;
      RECT 5.585 1.715 5.755 3.745 ;
      RECT 6.365 2.225 6.535 3.235 ;
      RECT 6.675 0.785 8.830 0.955 ;
      RECT 7.145 1.715 7.315 3.745 ;
      RECT 7.145 1.715 8.830 3.745 ;
      RECT 7.925 1.715 8.095 3.745 ;
      RECT 7.925 1.715 8.830 3.745 ;
      RECT 8.600 0.185 8.770 6.430 ;
    LAYER met1 ;
      RECT 0.125 6.230 8.830 6.460 ;
      RECT 0.155 0.185 0.385 6.430 ;
      RECT 0.685 0.740 1.485 1.540 ;
      RECT 0.685 1.280 5.835 1.540 ;
      RECT 3.200 2.405 3.460 5.930 ;
      RECT 3.980 1.865 4.240 4.830 ;
      RECT 4.760 1.865 5.020 5.930 ;
      RECT 5.540 1.865 5.800 4.830 ;
      RECT 6.320 2.405 6.580 5.930 ;
      RECT 8.570 0.185 8.800 6.430 ;
    LAYER met2 ;
      RECT 0.685 0.740 1.485 1.540 ;
      RECT 1.510 4.000 8.270 4.800 ;
      RECT 1.510 5.100 8.270 5.900 ;
      RECT 4.490 4.000 5.290 4.800 ;
      RECT 4.490 5.100 5.290 5.900 ;
  END
END mos_n_w2_l0p5_f4_d2_m3

END LIBRARY
