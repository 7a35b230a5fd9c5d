VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO current_mirror_p_w1_l1_f2_r1_d1_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 17.105 BY 6.785 ;
  PIN ref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.060 3.560 8.560 4.060 ;
    END
  END ref
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.060 4.300 8.560 4.800 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.060 5.040 8.560 5.540 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.340 16.865 0.500 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.240 6.285 16.865 6.445 ;
      RECT 0.340 0.340 0.500 6.445 ;
      RECT 1.330 0.240 2.230 1.430 ;
      RECT 1.330 2.170 1.490 3.110 ;
      RECT 1.330 2.170 1.490 6.545 ;
      RECT 2.685 2.340 2.895 5.585 ;
      RECT 4.040 1.725 15.905 1.935 ;
      RECT 4.040 1.750 12.580 1.910 ;
      RECT 4.065 2.170 4.275 4.845 ;
      RECT 5.445 2.170 5.655 5.585 ;
      RECT 6.825 2.170 7.035 4.105 ;
      RECT 8.205 2.170 8.415 5.585 ;
      RECT 9.585 2.170 9.795 4.105 ;
      RECT 10.965 2.170 11.175 5.585 ;
      RECT 12.345 2.170 12.555 4.845 ;
      RECT 13.725 2.340 13.935 5.585 ;
      RECT 14.390 0.240 15.290 1.430 ;
      RECT 15.130 2.170 15.290 3.110 ;
      RECT 15.130 2.170 15.290 6.545 ;
      RECT 16.605 0.340 16.765 6.445 ;
    LAYER Metal2 ;
      RECT 1.200 3.560 15.860 4.060 ;
      RECT 1.200 4.300 15.420 4.800 ;
      RECT 1.200 5.040 15.420 5.540 ;
      RECT 15.660 1.680 15.860 4.060 ;
  END
END current_mirror_p_w1_l1_f2_r1_d1_m2

END LIBRARY
