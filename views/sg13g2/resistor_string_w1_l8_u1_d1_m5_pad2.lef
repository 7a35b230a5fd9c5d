VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w1_l8_u1_d1_m5_pad2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 7.280 BY 14.580 ;
  PIN t0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 2.640 0.880 4.640 2.880 ;
    END
  END t0
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 2.640 11.700 4.640 13.700 ;
    END
  END t1
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 6.980 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 14.020 6.980 14.180 ;
      RECT 0.400 0.400 0.560 14.180 ;
      RECT 0.400 2.880 2.420 3.140 ;
      RECT 0.400 11.440 2.420 11.700 ;
      RECT 1.480 2.880 2.420 3.140 ;
      RECT 1.480 11.440 2.420 11.700 ;
      RECT 2.640 0.880 4.640 2.880 ;
      RECT 2.640 11.700 4.640 13.700 ;
      RECT 3.170 2.880 4.110 3.140 ;
      RECT 3.170 11.440 4.110 11.700 ;
      RECT 4.860 2.880 5.800 3.140 ;
      RECT 4.860 2.880 6.880 3.140 ;
      RECT 4.860 11.440 5.800 11.700 ;
      RECT 4.860 11.440 6.880 11.700 ;
      RECT 6.720 0.400 6.880 14.180 ;
    LAYER Metal2 ;
      RECT 2.640 0.880 4.640 2.880 ;
      RECT 2.640 11.700 4.640 13.700 ;
    LAYER Metal3 ;
      RECT 2.640 0.880 4.640 2.880 ;
      RECT 2.640 11.700 4.640 13.700 ;
    LAYER Metal4 ;
      RECT 2.640 0.880 4.640 2.880 ;
      RECT 2.640 11.700 4.640 13.700 ;
  END
END resistor_string_w1_l8_u1_d1_m5_pad2

END LIBRARY
