VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w0p5_l8_u2_d1_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 5.620 BY 11.760 ;
  PIN t0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.190 0.970 2.690 1.470 ;
    END
  END t0
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.560 10.290 3.060 10.790 ;
    END
  END t1
  PIN t2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.930 0.970 3.430 1.470 ;
    END
  END t2
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 5.320 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 11.200 5.320 11.360 ;
      RECT 0.400 0.400 0.560 11.360 ;
      RECT 0.400 1.470 1.830 1.730 ;
      RECT 0.400 10.030 1.830 10.290 ;
      RECT 1.570 1.470 1.830 1.730 ;
      RECT 1.570 10.030 1.830 10.290 ;
      RECT 2.190 0.970 2.690 1.470 ;
      RECT 2.310 1.470 2.570 1.730 ;
      RECT 2.310 10.030 2.570 10.290 ;
      RECT 2.310 10.030 3.310 10.290 ;
      RECT 2.560 10.290 3.060 10.790 ;
      RECT 2.930 0.970 3.430 1.470 ;
      RECT 3.050 1.470 3.310 1.730 ;
      RECT 3.050 10.030 3.310 10.290 ;
      RECT 3.790 1.470 4.050 1.730 ;
      RECT 3.790 1.470 5.220 1.730 ;
      RECT 3.790 10.030 4.050 10.290 ;
      RECT 3.790 10.030 5.220 10.290 ;
      RECT 5.060 0.400 5.220 11.360 ;
  END
END resistor_string_w0p5_l8_u2_d1_m2

END LIBRARY
