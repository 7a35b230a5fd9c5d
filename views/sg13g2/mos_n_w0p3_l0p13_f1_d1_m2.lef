VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_n_w0p3_l0p13_f1_d1_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 5.130 BY 5.465 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.645 2.920 3.145 3.420 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.645 3.660 3.145 4.160 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.260 1.495 1.760 1.995 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 4.830 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 4.905 4.830 5.065 ;
      RECT 0.400 0.400 0.560 5.065 ;
      RECT 1.260 1.495 1.760 1.995 ;
      RECT 1.260 1.785 3.115 1.995 ;
      RECT 2.050 0.300 2.515 1.490 ;
      RECT 2.050 2.220 2.210 2.480 ;
      RECT 2.050 2.220 2.210 5.165 ;
      RECT 2.535 2.220 2.745 4.205 ;
      RECT 2.675 1.810 3.115 1.970 ;
      RECT 3.045 2.220 3.255 3.465 ;
      RECT 3.275 0.300 3.740 1.490 ;
      RECT 3.580 2.220 3.740 2.480 ;
      RECT 3.580 2.220 3.740 5.165 ;
      RECT 4.570 0.400 4.730 5.065 ;
    LAYER Metal2 ;
      RECT 1.920 2.920 3.870 3.420 ;
      RECT 1.920 3.660 3.870 4.160 ;
  END
END mos_n_w0p3_l0p13_f1_d1_m2

END LIBRARY
