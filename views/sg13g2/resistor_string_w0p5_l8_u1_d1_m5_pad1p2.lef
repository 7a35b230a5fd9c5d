VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w0p5_l8_u1_d1_m5_pad1p2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 5.300 BY 12.980 ;
  PIN t0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 2.050 0.880 3.250 2.080 ;
    END
  END t0
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 2.050 10.900 3.250 12.100 ;
    END
  END t1
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 5.000 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 12.420 5.000 12.580 ;
      RECT 0.400 0.400 0.560 12.580 ;
      RECT 0.400 2.080 1.830 2.340 ;
      RECT 0.400 10.640 1.830 10.900 ;
      RECT 1.570 2.080 1.830 2.340 ;
      RECT 1.570 10.640 1.830 10.900 ;
      RECT 2.050 0.880 3.250 2.080 ;
      RECT 2.050 10.900 3.250 12.100 ;
      RECT 2.520 2.080 2.780 2.340 ;
      RECT 2.520 10.640 2.780 10.900 ;
      RECT 3.470 2.080 3.730 2.340 ;
      RECT 3.470 2.080 4.900 2.340 ;
      RECT 3.470 10.640 3.730 10.900 ;
      RECT 3.470 10.640 4.900 10.900 ;
      RECT 4.740 0.400 4.900 12.580 ;
    LAYER Metal2 ;
      RECT 2.050 0.880 3.250 2.080 ;
      RECT 2.050 10.900 3.250 12.100 ;
    LAYER Metal3 ;
      RECT 2.050 0.880 3.250 2.080 ;
      RECT 2.050 10.900 3.250 12.100 ;
    LAYER Metal4 ;
      RECT 2.050 0.880 3.250 2.080 ;
      RECT 2.050 10.900 3.250 12.100 ;
  END
END resistor_string_w0p5_l8_u1_d1_m5_pad1p2

END LIBRARY
