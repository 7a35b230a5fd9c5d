VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w0p69_l8_u1_d1_m4_pad2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 4.550 BY 17.330 ;
  PIN t0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.275 0.585 3.275 2.585 ;
    END
  END t0
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.275 14.745 3.275 16.745 ;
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
      RECT 0.125 16.975 4.425 17.145 ;
      RECT 0.185 0.185 0.355 17.145 ;
      RECT 0.185 2.585 1.550 4.745 ;
      RECT 0.185 12.585 1.550 14.745 ;
      RECT 1.200 2.585 1.550 4.745 ;
      RECT 1.200 12.585 1.550 14.745 ;
      RECT 2.100 2.585 2.450 4.745 ;
      RECT 2.100 12.585 2.450 14.745 ;
      RECT 3.000 2.585 3.350 4.745 ;
      RECT 3.000 2.585 4.365 4.745 ;
      RECT 3.000 12.585 3.350 14.745 ;
      RECT 3.000 12.585 4.365 14.745 ;
      RECT 4.195 0.185 4.365 17.145 ;
    LAYER met1 ;
      RECT 0.125 16.945 4.425 17.175 ;
      RECT 0.155 0.185 0.385 17.145 ;
      RECT 1.275 0.585 3.275 2.585 ;
      RECT 1.275 14.745 3.275 16.745 ;
      RECT 2.100 2.585 2.450 4.745 ;
      RECT 2.100 12.585 2.450 14.745 ;
      RECT 4.165 0.185 4.395 17.145 ;
    LAYER met2 ;
      RECT 1.275 0.585 3.275 2.585 ;
      RECT 1.275 14.745 3.275 16.745 ;
    LAYER met3 ;
      RECT 1.275 0.585 3.275 2.585 ;
      RECT 1.275 14.745 3.275 16.745 ;
  END
END resistor_string_w0p69_l8_u1_d1_m4_pad2

END LIBRARY
