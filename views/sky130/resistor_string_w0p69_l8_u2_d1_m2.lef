VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w0p69_l8_u2_d1_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 5.450 BY 14.330 ;
  PIN t0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.025 0.585 2.525 1.085 ;
    END
  END t0
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.475 13.245 2.975 13.745 ;
    END
  END t1
  PIN t2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.925 0.585 3.425 1.085 ;
    END
  END t2
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.155 5.325 0.385 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.185 5.325 0.355 ;
      RECT 0.125 13.975 5.325 14.145 ;
      RECT 0.185 0.185 0.355 14.145 ;
      RECT 0.185 1.085 1.550 3.245 ;
      RECT 0.185 11.085 1.550 13.245 ;
      RECT 1.200 1.085 1.550 3.245 ;
      RECT 1.200 11.085 1.550 13.245 ;
      RECT 2.100 1.085 2.450 3.245 ;
      RECT 2.100 11.085 2.450 13.245 ;
      RECT 3.000 1.085 3.350 3.245 ;
      RECT 3.000 11.085 3.350 13.245 ;
      RECT 3.900 1.085 4.250 3.245 ;
      RECT 3.900 1.085 5.265 3.245 ;
      RECT 3.900 11.085 4.250 13.245 ;
      RECT 3.900 11.085 5.265 13.245 ;
      RECT 5.095 0.185 5.265 14.145 ;
    LAYER met1 ;
      RECT 0.125 13.945 5.325 14.175 ;
      RECT 0.155 0.185 0.385 14.145 ;
      RECT 2.025 0.585 2.525 1.085 ;
      RECT 2.100 1.085 2.450 3.245 ;
      RECT 2.100 11.085 2.450 13.245 ;
      RECT 2.100 11.085 3.350 13.245 ;
      RECT 2.475 13.245 2.975 13.745 ;
      RECT 2.925 0.585 3.425 1.085 ;
      RECT 3.000 1.085 3.350 3.245 ;
      RECT 3.000 11.085 3.350 13.245 ;
      RECT 5.065 0.185 5.295 14.145 ;
  END
END resistor_string_w0p69_l8_u2_d1_m2

END LIBRARY
