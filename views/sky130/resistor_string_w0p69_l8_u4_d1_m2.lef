VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w0p69_l8_u4_d1_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 7.250 BY 14.330 ;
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
        RECT 3.375 0.585 3.875 1.085 ;
    END
  END t2
  PIN t3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.275 13.245 4.775 13.745 ;
    END
  END t3
  PIN t4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.725 0.585 5.225 1.085 ;
    END
  END t4
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.155 7.125 0.385 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.185 7.125 0.355 ;
      RECT 0.125 13.975 7.125 14.145 ;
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
      RECT 3.900 11.085 4.250 13.245 ;
      RECT 4.800 1.085 5.150 3.245 ;
      RECT 4.800 11.085 5.150 13.245 ;
      RECT 5.700 1.085 6.050 3.245 ;
      RECT 5.700 1.085 7.065 3.245 ;
      RECT 5.700 11.085 6.050 13.245 ;
      RECT 5.700 11.085 7.065 13.245 ;
      RECT 6.895 0.185 7.065 14.145 ;
    LAYER met1 ;
      RECT 0.125 13.945 7.125 14.175 ;
      RECT 0.155 0.185 0.385 14.145 ;
      RECT 2.025 0.585 2.525 1.085 ;
      RECT 2.100 1.085 2.450 3.245 ;
      RECT 2.100 11.085 2.450 13.245 ;
      RECT 2.100 11.085 3.350 13.245 ;
      RECT 2.475 13.245 2.975 13.745 ;
      RECT 3.000 1.085 3.350 3.245 ;
      RECT 3.000 1.085 4.250 3.245 ;
      RECT 3.000 11.085 3.350 13.245 ;
      RECT 3.375 0.585 3.875 1.085 ;
      RECT 3.900 1.085 4.250 3.245 ;
      RECT 3.900 11.085 4.250 13.245 ;
      RECT 3.900 11.085 5.150 13.245 ;
      RECT 4.275 13.245 4.775 13.745 ;
      RECT 4.725 0.585 5.225 1.085 ;
      RECT 4.800 1.085 5.150 3.245 ;
      RECT 4.800 11.085 5.150 13.245 ;
      RECT 6.865 0.185 7.095 14.145 ;
  END
END resistor_string_w0p69_l8_u4_d1_m2

END LIBRARY
