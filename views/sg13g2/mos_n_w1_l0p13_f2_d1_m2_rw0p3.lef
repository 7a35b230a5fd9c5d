VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_n_w1_l0p13_f2_d1_m2_rw0p3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 5.520 BY 6.045 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.840 3.560 3.340 4.060 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.840 4.300 3.340 4.800 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.200 1.435 1.700 1.935 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.370 5.220 0.530 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 5.515 5.220 5.675 ;
      RECT 0.370 0.370 0.530 5.675 ;
      RECT 1.200 1.435 1.700 1.935 ;
      RECT 1.200 1.725 3.310 1.935 ;
      RECT 1.990 0.300 2.455 1.430 ;
      RECT 1.990 2.170 2.150 3.110 ;
      RECT 1.990 2.170 2.150 5.745 ;
      RECT 2.475 2.340 2.685 4.845 ;
      RECT 2.870 1.750 3.310 1.910 ;
      RECT 2.985 2.170 3.195 4.105 ;
      RECT 3.495 2.340 3.705 4.845 ;
      RECT 3.725 0.300 4.190 1.430 ;
      RECT 4.030 2.170 4.190 3.110 ;
      RECT 4.030 2.170 4.190 5.745 ;
      RECT 4.990 0.370 5.150 5.675 ;
    LAYER Metal2 ;
      RECT 1.860 3.560 4.320 4.060 ;
      RECT 1.860 4.300 4.320 4.800 ;
  END
END mos_n_w1_l0p13_f2_d1_m2_rw0p3

END LIBRARY
