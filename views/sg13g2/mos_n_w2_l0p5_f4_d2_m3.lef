VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_n_w2_l0p5_f4_d2_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 10.940 BY 7.830 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.550 4.685 6.350 5.485 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.550 5.725 6.350 6.525 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.260 1.260 2.060 2.060 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 10.640 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 7.270 10.640 7.430 ;
      RECT 0.400 0.400 0.560 7.430 ;
      RECT 1.260 1.260 2.060 2.060 ;
      RECT 1.260 1.850 6.960 2.060 ;
      RECT 2.350 0.300 3.880 1.555 ;
      RECT 2.350 2.285 2.510 4.245 ;
      RECT 2.350 2.285 2.510 7.530 ;
      RECT 3.230 2.285 3.390 4.245 ;
      RECT 3.230 2.285 3.390 7.530 ;
      RECT 4.085 2.795 4.295 6.570 ;
      RECT 4.940 1.875 6.960 2.035 ;
      RECT 4.965 2.285 5.175 5.530 ;
      RECT 5.845 2.285 6.055 6.570 ;
      RECT 6.725 2.285 6.935 5.530 ;
      RECT 7.605 2.795 7.815 6.570 ;
      RECT 8.020 0.300 9.550 1.555 ;
      RECT 8.510 2.285 8.670 4.245 ;
      RECT 8.510 2.285 8.670 7.530 ;
      RECT 9.390 2.285 9.550 4.245 ;
      RECT 9.390 2.285 9.550 7.530 ;
      RECT 10.380 0.400 10.540 7.430 ;
    LAYER Metal2 ;
      RECT 1.260 1.260 2.060 2.060 ;
      RECT 2.220 4.685 9.680 5.485 ;
      RECT 2.220 5.725 9.680 6.525 ;
      RECT 5.550 4.685 6.350 5.485 ;
      RECT 5.550 5.725 6.350 6.525 ;
  END
END mos_n_w2_l0p5_f4_d2_m3

END LIBRARY
