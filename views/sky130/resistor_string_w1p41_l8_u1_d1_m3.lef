VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w1p41_l8_u1_d1_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 6.710 BY 14.930 ;
  PIN t0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.955 0.585 3.755 1.385 ;
    END
  END t0
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.955 13.545 3.755 14.345 ;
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
      RECT 0.125 14.575 6.585 14.745 ;
      RECT 0.185 0.185 0.355 14.745 ;
      RECT 0.185 1.385 2.260 3.545 ;
      RECT 0.185 11.385 2.260 13.545 ;
      RECT 1.210 1.385 2.260 3.545 ;
      RECT 1.210 11.385 2.260 13.545 ;
      RECT 2.830 1.385 3.880 3.545 ;
      RECT 2.830 11.385 3.880 13.545 ;
      RECT 4.450 1.385 5.500 3.545 ;
      RECT 4.450 1.385 6.525 3.545 ;
      RECT 4.450 11.385 5.500 13.545 ;
      RECT 4.450 11.385 6.525 13.545 ;
      RECT 6.355 0.185 6.525 14.745 ;
    LAYER met1 ;
      RECT 0.125 14.545 6.585 14.775 ;
      RECT 0.155 0.185 0.385 14.745 ;
      RECT 2.830 1.385 3.880 3.545 ;
      RECT 2.830 11.385 3.880 13.545 ;
      RECT 2.955 0.585 3.755 1.385 ;
      RECT 2.955 13.545 3.755 14.345 ;
      RECT 6.325 0.185 6.555 14.745 ;
    LAYER met2 ;
      RECT 2.955 0.585 3.755 1.385 ;
      RECT 2.955 13.545 3.755 14.345 ;
  END
END resistor_string_w1p41_l8_u1_d1_m3

END LIBRARY
