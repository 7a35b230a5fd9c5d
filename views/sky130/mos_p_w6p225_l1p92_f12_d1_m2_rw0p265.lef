VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_p_w6p225_l1p92_f12_d1_m2_rw0p265
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 33.275 BY 10.140 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.650 8.255 17.150 8.755 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.650 8.895 17.150 9.395 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.715 1.070 1.215 1.570 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.195 33.095 0.425 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.225 33.095 0.395 ;
      RECT 0.180 0.815 2.765 0.985 ;
      RECT 0.180 1.815 1.585 7.925 ;
      RECT 0.180 9.740 33.095 9.910 ;
      RECT 0.225 0.225 0.395 9.910 ;
      RECT 1.415 1.815 1.585 7.925 ;
      RECT 3.615 3.345 3.785 6.395 ;
      RECT 5.735 1.355 28.065 1.525 ;
      RECT 5.815 1.815 5.985 7.925 ;
      RECT 8.015 1.815 8.185 7.925 ;
      RECT 10.215 1.815 10.385 7.925 ;
      RECT 12.415 1.815 12.585 7.925 ;
      RECT 14.615 1.815 14.785 7.925 ;
      RECT 16.815 1.815 16.985 7.925 ;
      RECT 19.015 1.815 19.185 7.925 ;
      RECT 21.215 1.815 21.385 7.925 ;
      RECT 23.415 1.815 23.585 7.925 ;
      RECT 25.615 1.815 25.785 7.925 ;
      RECT 27.815 1.815 27.985 7.925 ;
      RECT 30.015 3.345 30.185 6.395 ;
      RECT 31.035 0.815 33.095 0.985 ;
      RECT 32.215 1.815 32.385 7.925 ;
      RECT 32.215 1.815 33.095 7.925 ;
      RECT 32.875 0.225 33.045 9.910 ;
    LAYER met1 ;
      RECT 0.180 9.710 33.095 9.940 ;
      RECT 0.195 0.225 0.425 9.910 ;
      RECT 0.715 1.070 1.215 1.570 ;
      RECT 0.715 1.310 28.065 1.570 ;
      RECT 3.570 3.465 3.830 9.425 ;
      RECT 5.770 1.845 6.030 8.785 ;
      RECT 7.970 1.845 8.230 9.425 ;
      RECT 10.170 1.845 10.430 8.785 ;
      RECT 12.370 1.845 12.630 9.425 ;
      RECT 14.570 1.845 14.830 8.785 ;
      RECT 16.770 1.845 17.030 9.425 ;
      RECT 18.970 1.845 19.230 8.785 ;
      RECT 21.170 1.845 21.430 9.425 ;
      RECT 23.370 1.845 23.630 8.785 ;
      RECT 25.570 1.845 25.830 9.425 ;
      RECT 27.770 1.845 28.030 8.785 ;
      RECT 29.970 3.465 30.230 9.425 ;
      RECT 32.845 0.225 33.075 9.910 ;
    LAYER met2 ;
      RECT 1.240 8.255 32.560 8.755 ;
      RECT 1.240 8.895 32.560 9.395 ;
  END
END mos_p_w6p225_l1p92_f12_d1_m2_rw0p265

END LIBRARY
