VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w1_l8_u1_d1_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 6.260 BY 12.180 ;
  PIN t0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.730 0.880 3.530 1.680 ;
    END
  END t0
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.730 10.500 3.530 11.300 ;
    END
  END t1
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 5.960 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 11.620 5.960 11.780 ;
      RECT 0.400 0.400 0.560 11.780 ;
      RECT 0.400 1.680 2.420 1.940 ;
      RECT 0.400 10.240 2.420 10.500 ;
      RECT 1.480 1.680 2.420 1.940 ;
      RECT 1.480 10.240 2.420 10.500 ;
      RECT 2.660 1.680 3.600 1.940 ;
      RECT 2.660 10.240 3.600 10.500 ;
      RECT 2.730 0.880 3.530 1.680 ;
      RECT 2.730 10.500 3.530 11.300 ;
      RECT 3.840 1.680 4.780 1.940 ;
      RECT 3.840 1.680 5.860 1.940 ;
      RECT 3.840 10.240 4.780 10.500 ;
      RECT 3.840 10.240 5.860 10.500 ;
      RECT 5.700 0.400 5.860 11.780 ;
    LAYER Metal2 ;
      RECT 2.730 0.880 3.530 1.680 ;
      RECT 2.730 10.500 3.530 11.300 ;
  END
END resistor_string_w1_l8_u1_d1_m3

END LIBRARY
