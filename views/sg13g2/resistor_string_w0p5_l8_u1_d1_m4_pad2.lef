VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w0p5_l8_u1_d1_m4_pad2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 6.100 BY 14.580 ;
  PIN t0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 2.050 0.880 4.050 2.880 ;
    END
  END t0
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 2.050 11.700 4.050 13.700 ;
    END
  END t1
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 5.800 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 14.020 5.800 14.180 ;
      RECT 0.400 0.400 0.560 14.180 ;
      RECT 0.400 2.880 1.830 3.140 ;
      RECT 0.400 11.440 1.830 11.700 ;
      RECT 1.570 2.880 1.830 3.140 ;
      RECT 1.570 11.440 1.830 11.700 ;
      RECT 2.050 0.880 4.050 2.880 ;
      RECT 2.050 11.700 4.050 13.700 ;
      RECT 2.920 2.880 3.180 3.140 ;
      RECT 2.920 11.440 3.180 11.700 ;
      RECT 4.270 2.880 4.530 3.140 ;
      RECT 4.270 2.880 5.700 3.140 ;
      RECT 4.270 11.440 4.530 11.700 ;
      RECT 4.270 11.440 5.700 11.700 ;
      RECT 5.540 0.400 5.700 14.180 ;
    LAYER Metal2 ;
      RECT 2.050 0.880 4.050 2.880 ;
      RECT 2.050 11.700 4.050 13.700 ;
    LAYER Metal3 ;
      RECT 2.050 0.880 4.050 2.880 ;
      RECT 2.050 11.700 4.050 13.700 ;
  END
END resistor_string_w0p5_l8_u1_d1_m4_pad2

END LIBRARY
