VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w0p5_l8_u4_d1_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 6.800 BY 11.760 ;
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
        RECT 2.470 10.290 2.970 10.790 ;
    END
  END t1
  PIN t2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.150 0.970 3.650 1.470 ;
    END
  END t2
  PIN t3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.830 10.290 4.330 10.790 ;
    END
  END t3
  PIN t4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.170 0.970 4.670 1.470 ;
    END
  END t4
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 6.500 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 11.200 6.500 11.360 ;
      RECT 0.400 0.400 0.560 11.360 ;
      RECT 0.400 1.470 1.830 1.730 ;
      RECT 0.400 10.030 1.830 10.290 ;
      RECT 1.570 1.470 1.830 1.730 ;
      RECT 1.570 10.030 1.830 10.290 ;
      RECT 2.130 0.970 2.630 1.470 ;
      RECT 2.250 1.470 2.510 1.730 ;
      RECT 2.250 10.030 2.510 10.290 ;
      RECT 2.250 10.030 3.190 10.290 ;
      RECT 2.470 10.290 2.970 10.790 ;
      RECT 2.930 1.470 3.190 1.730 ;
      RECT 2.930 1.470 3.870 1.730 ;
      RECT 2.930 10.030 3.190 10.290 ;
      RECT 3.150 0.970 3.650 1.470 ;
      RECT 3.610 1.470 3.870 1.730 ;
      RECT 3.610 10.030 3.870 10.290 ;
      RECT 3.610 10.030 4.550 10.290 ;
      RECT 3.830 10.290 4.330 10.790 ;
      RECT 4.170 0.970 4.670 1.470 ;
      RECT 4.290 1.470 4.550 1.730 ;
      RECT 4.290 10.030 4.550 10.290 ;
      RECT 4.970 1.470 5.230 1.730 ;
      RECT 4.970 1.470 6.400 1.730 ;
      RECT 4.970 10.030 5.230 10.290 ;
      RECT 4.970 10.030 6.400 10.290 ;
      RECT 6.240 0.400 6.400 11.360 ;
  END
END resistor_string_w0p5_l8_u4_d1_m2

END LIBRARY
