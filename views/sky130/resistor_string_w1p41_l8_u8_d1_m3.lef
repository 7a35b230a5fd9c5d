VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w1p41_l8_u8_d1_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 18.050 BY 14.930 ;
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
        RECT 3.765 13.545 4.565 14.345 ;
    END
  END t1
  PIN t2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.385 0.585 6.185 1.385 ;
    END
  END t2
  PIN t3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 7.005 13.545 7.805 14.345 ;
    END
  END t3
  PIN t4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 8.625 0.585 9.425 1.385 ;
    END
  END t4
  PIN t5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.245 13.545 11.045 14.345 ;
    END
  END t5
  PIN t6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.865 0.585 12.665 1.385 ;
    END
  END t6
  PIN t7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 13.485 13.545 14.285 14.345 ;
    END
  END t7
  PIN t8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 14.295 0.585 15.095 1.385 ;
    END
  END t8
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.155 17.925 0.385 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.185 17.925 0.355 ;
      RECT 0.125 14.575 17.925 14.745 ;
      RECT 0.185 0.185 0.355 14.745 ;
      RECT 0.185 1.385 2.260 3.545 ;
      RECT 0.185 11.385 2.260 13.545 ;
      RECT 1.210 1.385 2.260 3.545 ;
      RECT 1.210 11.385 2.260 13.545 ;
      RECT 2.830 1.385 3.880 3.545 ;
      RECT 2.830 11.385 3.880 13.545 ;
      RECT 4.450 1.385 5.500 3.545 ;
      RECT 4.450 11.385 5.500 13.545 ;
      RECT 6.070 1.385 7.120 3.545 ;
      RECT 6.070 11.385 7.120 13.545 ;
      RECT 7.690 1.385 8.740 3.545 ;
      RECT 7.690 11.385 8.740 13.545 ;
      RECT 9.310 1.385 10.360 3.545 ;
      RECT 9.310 11.385 10.360 13.545 ;
      RECT 10.930 1.385 11.980 3.545 ;
      RECT 10.930 11.385 11.980 13.545 ;
      RECT 12.550 1.385 13.600 3.545 ;
      RECT 12.550 11.385 13.600 13.545 ;
      RECT 14.170 1.385 15.220 3.545 ;
      RECT 14.170 11.385 15.220 13.545 ;
      RECT 15.790 1.385 16.840 3.545 ;
      RECT 15.790 1.385 17.865 3.545 ;
      RECT 15.790 11.385 16.840 13.545 ;
      RECT 15.790 11.385 17.865 13.545 ;
      RECT 17.695 0.185 17.865 14.745 ;
    LAYER met1 ;
      RECT 0.125 14.545 17.925 14.775 ;
      RECT 0.155 0.185 0.385 14.745 ;
      RECT 2.830 1.385 3.880 3.545 ;
      RECT 2.830 11.385 3.880 13.545 ;
      RECT 2.830 11.385 5.500 13.545 ;
      RECT 2.955 0.585 3.755 1.385 ;
      RECT 3.765 13.545 4.565 14.345 ;
      RECT 4.450 1.385 5.500 3.545 ;
      RECT 4.450 1.385 7.120 3.545 ;
      RECT 4.450 11.385 5.500 13.545 ;
      RECT 5.385 0.585 6.185 1.385 ;
      RECT 6.070 1.385 7.120 3.545 ;
      RECT 6.070 11.385 7.120 13.545 ;
      RECT 6.070 11.385 8.740 13.545 ;
      RECT 7.005 13.545 7.805 14.345 ;
      RECT 7.690 1.385 8.740 3.545 ;
      RECT 7.690 1.385 10.360 3.545 ;
      RECT 7.690 11.385 8.740 13.545 ;
      RECT 8.625 0.585 9.425 1.385 ;
      RECT 9.310 1.385 10.360 3.545 ;
      RECT 9.310 11.385 10.360 13.545 ;
      RECT 9.310 11.385 11.980 13.545 ;
      RECT 10.245 13.545 11.045 14.345 ;
      RECT 10.930 1.385 11.980 3.545 ;
      RECT 10.930 1.385 13.600 3.545 ;
      RECT 10.930 11.385 11.980 13.545 ;
      RECT 11.865 0.585 12.665 1.385 ;
      RECT 12.550 1.385 13.600 3.545 ;
      RECT 12.550 11.385 13.600 13.545 ;
      RECT 12.550 11.385 15.220 13.545 ;
      RECT 13.485 13.545 14.285 14.345 ;
      RECT 14.170 1.385 15.220 3.545 ;
      RECT 14.170 11.385 15.220 13.545 ;
      RECT 14.295 0.585 15.095 1.385 ;
      RECT 17.665 0.185 17.895 14.745 ;
    LAYER met2 ;
      RECT 2.955 0.585 3.755 1.385 ;
      RECT 3.765 13.545 4.565 14.345 ;
      RECT 5.385 0.585 6.185 1.385 ;
      RECT 7.005 13.545 7.805 14.345 ;
      RECT 8.625 0.585 9.425 1.385 ;
      RECT 10.245 13.545 11.045 14.345 ;
      RECT 11.865 0.585 12.665 1.385 ;
      RECT 13.485 13.545 14.285 14.345 ;
      RECT 14.295 0.585 15.095 1.385 ;
  END
END resistor_string_w1p41_l8_u8_d1_m3

END LIBRARY
