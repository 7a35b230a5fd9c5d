VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w0p69_l8_u1_d1_m2_pad0p32
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 4.550 BY 14.220 ;
  PIN t0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.115 0.710 2.435 1.030 ;
    END
  END t0
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.115 13.190 2.435 13.510 ;
    END
  END t1
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.155 4.425 0.385 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.185 4.425 0.355 ;
      RECT 0.125 13.865 4.425 14.035 ;
      RECT 0.185 0.185 0.355 14.035 ;
      RECT 0.185 1.030 1.550 3.190 ;
      RECT 0.185 11.030 1.550 13.190 ;
      RECT 1.200 1.030 1.550 3.190 ;
      RECT 1.200 11.030 1.550 13.190 ;
      RECT 2.100 1.030 2.450 3.190 ;
      RECT 2.100 11.030 2.450 13.190 ;
      RECT 3.000 1.030 3.350 3.190 ;
      RECT 3.000 1.030 4.365 3.190 ;
      RECT 3.000 11.030 3.350 13.190 ;
      RECT 3.000 11.030 4.365 13.190 ;
      RECT 4.195 0.185 4.365 14.035 ;
    LAYER met1 ;
      RECT 0.125 13.835 4.425 14.065 ;
      RECT 0.155 0.185 0.385 14.035 ;
      RECT 2.100 1.030 2.450 3.190 ;
      RECT 2.100 11.030 2.450 13.190 ;
      RECT 2.115 0.710 2.435 1.030 ;
      RECT 2.115 13.190 2.435 13.510 ;
      RECT 4.165 0.185 4.395 14.035 ;
  END
END resistor_string_w0p69_l8_u1_d1_m2_pad0p32

END LIBRARY
