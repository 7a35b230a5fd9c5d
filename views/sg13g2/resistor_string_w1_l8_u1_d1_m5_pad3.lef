VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w1_l8_u1_d1_m5_pad3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 8.280 BY 16.580 ;
  PIN t0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 2.640 0.880 5.640 3.880 ;
    END
  END t0
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 2.640 12.700 5.640 15.700 ;
    END
  END t1
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 7.980 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 16.020 7.980 16.180 ;
      RECT 0.400 0.400 0.560 16.180 ;
      RECT 0.400 3.880 2.420 4.140 ;
      RECT 0.400 12.440 2.420 12.700 ;
      RECT 1.480 3.880 2.420 4.140 ;
      RECT 1.480 12.440 2.420 12.700 ;
      RECT 2.640 0.880 5.640 3.880 ;
      RECT 2.640 12.700 5.640 15.700 ;
      RECT 3.670 3.880 4.610 4.140 ;
      RECT 3.670 12.440 4.610 12.700 ;
      RECT 5.860 3.880 6.800 4.140 ;
      RECT 5.860 3.880 7.880 4.140 ;
      RECT 5.860 12.440 6.800 12.700 ;
      RECT 5.860 12.440 7.880 12.700 ;
      RECT 7.720 0.400 7.880 16.180 ;
    LAYER Metal2 ;
      RECT 2.640 0.880 5.640 3.880 ;
      RECT 2.640 12.700 5.640 15.700 ;
    LAYER Metal3 ;
      RECT 2.640 0.880 5.640 3.880 ;
      RECT 2.640 12.700 5.640 15.700 ;
    LAYER Metal4 ;
      RECT 2.640 0.880 5.640 3.880 ;
      RECT 2.640 12.700 5.640 15.700 ;
  END
END resistor_string_w1_l8_u1_d1_m5_pad3

END LIBRARY
