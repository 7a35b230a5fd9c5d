VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w0p5_l8_u1_d1_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 4.760 BY 11.760 ;
  PIN t0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.130 0.970 2.630 1.470 ;
    END
  END t0
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.130 10.290 2.630 10.790 ;
    END
  END t1
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 4.460 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 11.200 4.460 11.360 ;
      RECT 0.400 0.400 0.560 11.360 ;
      RECT 0.400 1.470 1.830 1.730 ;
      RECT 0.400 10.030 1.830 10.290 ;
      RECT 1.570 1.470 1.830 1.730 ;
      RECT 1.570 10.030 1.830 10.290 ;
      RECT 2.130 0.970 2.630 1.470 ;
      RECT 2.130 10.290 2.630 10.790 ;
      RECT 2.250 1.470 2.510 1.730 ;
      RECT 2.250 10.030 2.510 10.290 ;
      RECT 2.930 1.470 3.190 1.730 ;
      RECT 2.930 1.470 4.360 1.730 ;
      RECT 2.930 10.030 3.190 10.290 ;
      RECT 2.930 10.030 4.360 10.290 ;
      RECT 4.200 0.400 4.360 11.360 ;
  END
END resistor_string_w0p5_l8_u1_d1_m2

END LIBRARY
