VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w0p5_l8_u1_d1_m5_pad2p4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 6.500 BY 15.380 ;
  PIN t0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 2.050 0.880 4.450 3.280 ;
    END
  END t0
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 2.050 12.100 4.450 14.500 ;
    END
  END t1
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 6.200 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 14.820 6.200 14.980 ;
      RECT 0.400 0.400 0.560 14.980 ;
      RECT 0.400 3.280 1.830 3.540 ;
      RECT 0.400 11.840 1.830 12.100 ;
      RECT 1.570 3.280 1.830 3.540 ;
      RECT 1.570 11.840 1.830 12.100 ;
      RECT 2.050 0.880 4.450 3.280 ;
      RECT 2.050 12.100 4.450 14.500 ;
      RECT 3.120 3.280 3.380 3.540 ;
      RECT 3.120 11.840 3.380 12.100 ;
      RECT 4.670 3.280 4.930 3.540 ;
      RECT 4.670 3.280 6.100 3.540 ;
      RECT 4.670 11.840 4.930 12.100 ;
      RECT 4.670 11.840 6.100 12.100 ;
      RECT 5.940 0.400 6.100 14.980 ;
    LAYER Metal2 ;
      RECT 2.050 0.880 4.450 3.280 ;
      RECT 2.050 12.100 4.450 14.500 ;
    LAYER Metal3 ;
      RECT 2.050 0.880 4.450 3.280 ;
      RECT 2.050 12.100 4.450 14.500 ;
    LAYER Metal4 ;
      RECT 2.050 0.880 4.450 3.280 ;
      RECT 2.050 12.100 4.450 14.500 ;
  END
END resistor_string_w0p5_l8_u1_d1_m5_pad2p4

END LIBRARY
