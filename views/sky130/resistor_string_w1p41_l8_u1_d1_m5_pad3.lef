VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w1p41_l8_u1_d1_m5_pad3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 6.710 BY 19.330 ;
  PIN t0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met5 ;
        RECT 1.855 0.585 4.855 3.585 ;
    END
  END t0
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met5 ;
        RECT 1.855 15.745 4.855 18.745 ;
    END
  END t1
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.155 6.585 0.385 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.185 6.585 0.355 ;
      RECT 0.125 18.975 6.585 19.145 ;
      RECT 0.185 0.185 0.355 19.145 ;
      RECT 0.185 3.585 2.260 5.745 ;
      RECT 0.185 13.585 2.260 15.745 ;
      RECT 1.210 3.585 2.260 5.745 ;
      RECT 1.210 13.585 2.260 15.745 ;
      RECT 2.830 3.585 3.880 5.745 ;
      RECT 2.830 13.585 3.880 15.745 ;
      RECT 4.450 3.585 5.500 5.745 ;
      RECT 4.450 3.585 6.525 5.745 ;
      RECT 4.450 13.585 5.500 15.745 ;
      RECT 4.450 13.585 6.525 15.745 ;
      RECT 6.355 0.185 6.525 19.145 ;
    LAYER met1 ;
      RECT 0.125 18.945 6.585 19.175 ;
      RECT 0.155 0.185 0.385 19.145 ;
      RECT 1.855 0.585 4.855 3.585 ;
      RECT 1.855 15.745 4.855 18.745 ;
      RECT 2.830 3.585 3.880 5.745 ;
      RECT 2.830 13.585 3.880 15.745 ;
      RECT 6.325 0.185 6.555 19.145 ;
    LAYER met2 ;
      RECT 1.855 0.585 4.855 3.585 ;
      RECT 1.855 15.745 4.855 18.745 ;
    LAYER met3 ;
      RECT 1.855 0.585 4.855 3.585 ;
      RECT 1.855 15.745 4.855 18.745 ;
    LAYER met4 ;
      RECT 1.855 0.585 4.855 3.585 ;
      RECT 1.855 15.745 4.855 18.745 ;
  END
END resistor_string_w1p41_l8_u1_d1_m5_pad3

END LIBRARY
