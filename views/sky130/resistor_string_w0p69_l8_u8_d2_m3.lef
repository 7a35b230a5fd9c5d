VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w0p69_l8_u8_d2_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 12.650 BY 14.930 ;
  PIN t0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.775 0.585 3.575 1.385 ;
    END
  END t0
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.225 13.545 4.025 14.345 ;
    END
  END t1
  PIN t2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.125 0.585 4.925 1.385 ;
    END
  END t2
  PIN t3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.025 13.545 5.825 14.345 ;
    END
  END t3
  PIN t4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.925 0.585 6.725 1.385 ;
    END
  END t4
  PIN t5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.825 13.545 7.625 14.345 ;
    END
  END t5
  PIN t6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 7.725 0.585 8.525 1.385 ;
    END
  END t6
  PIN t7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 8.625 13.545 9.425 14.345 ;
    END
  END t7
  PIN t8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.075 0.585 9.875 1.385 ;
    END
  END t8
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.155 12.525 0.385 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.185 12.525 0.355 ;
      RECT 0.125 14.575 12.525 14.745 ;
      RECT 0.185 0.185 0.355 14.745 ;
      RECT 0.185 1.385 2.450 3.545 ;
      RECT 0.185 11.385 2.450 13.545 ;
      RECT 1.200 1.385 1.550 3.545 ;
      RECT 1.200 11.385 1.550 13.545 ;
      RECT 2.100 1.385 2.450 3.545 ;
      RECT 2.100 11.385 2.450 13.545 ;
      RECT 3.000 1.385 3.350 3.545 ;
      RECT 3.000 11.385 3.350 13.545 ;
      RECT 3.900 1.385 4.250 3.545 ;
      RECT 3.900 11.385 4.250 13.545 ;
      RECT 4.800 1.385 5.150 3.545 ;
      RECT 4.800 11.385 5.150 13.545 ;
      RECT 5.700 1.385 6.050 3.545 ;
      RECT 5.700 11.385 6.050 13.545 ;
      RECT 6.600 1.385 6.950 3.545 ;
      RECT 6.600 11.385 6.950 13.545 ;
      RECT 7.500 1.385 7.850 3.545 ;
      RECT 7.500 11.385 7.850 13.545 ;
      RECT 8.400 1.385 8.750 3.545 ;
      RECT 8.400 11.385 8.750 13.545 ;
      RECT 9.300 1.385 9.650 3.545 ;
      RECT 9.300 11.385 9.650 13.545 ;
      RECT 10.200 1.385 10.550 3.545 ;
      RECT 10.200 1.385 12.465 3.545 ;
      RECT 10.200 11.385 10.550 13.545 ;
      RECT 10.200 11.385 12.465 13.545 ;
      RECT 11.100 1.385 11.450 3.545 ;
      RECT 11.100 11.385 11.450 13.545 ;
      RECT 12.295 0.185 12.465 14.745 ;
    LAYER met1 ;
      RECT 0.125 14.545 12.525 14.775 ;
      RECT 0.155 0.185 0.385 14.745 ;
      RECT 2.775 0.585 3.575 1.385 ;
      RECT 3.000 1.385 3.350 3.545 ;
      RECT 3.000 11.385 3.350 13.545 ;
      RECT 3.000 11.385 4.250 13.545 ;
      RECT 3.225 13.545 4.025 14.345 ;
      RECT 3.900 1.385 4.250 3.545 ;
      RECT 3.900 1.385 5.150 3.545 ;
      RECT 3.900 11.385 4.250 13.545 ;
      RECT 4.125 0.585 4.925 1.385 ;
      RECT 4.800 1.385 5.150 3.545 ;
      RECT 4.800 11.385 5.150 13.545 ;
      RECT 4.800 11.385 6.050 13.545 ;
      RECT 5.025 13.545 5.825 14.345 ;
      RECT 5.700 1.385 6.050 3.545 ;
      RECT 5.700 1.385 6.950 3.545 ;
      RECT 5.700 11.385 6.050 13.545 ;
      RECT 5.925 0.585 6.725 1.385 ;
      RECT 6.600 1.385 6.950 3.545 ;
      RECT 6.600 11.385 6.950 13.545 ;
      RECT 6.600 11.385 7.850 13.545 ;
      RECT 6.825 13.545 7.625 14.345 ;
      RECT 7.500 1.385 7.850 3.545 ;
      RECT 7.500 1.385 8.750 3.545 ;
      RECT 7.500 11.385 7.850 13.545 ;
      RECT 7.725 0.585 8.525 1.385 ;
      RECT 8.400 1.385 8.750 3.545 ;
      RECT 8.400 11.385 8.750 13.545 ;
      RECT 8.400 11.385 9.650 13.545 ;
      RECT 8.625 13.545 9.425 14.345 ;
      RECT 9.075 0.585 9.875 1.385 ;
      RECT 9.300 1.385 9.650 3.545 ;
      RECT 9.300 11.385 9.650 13.545 ;
      RECT 12.265 0.185 12.495 14.745 ;
    LAYER met2 ;
      RECT 2.775 0.585 3.575 1.385 ;
      RECT 3.225 13.545 4.025 14.345 ;
      RECT 4.125 0.585 4.925 1.385 ;
      RECT 5.025 13.545 5.825 14.345 ;
      RECT 5.925 0.585 6.725 1.385 ;
      RECT 6.825 13.545 7.625 14.345 ;
      RECT 7.725 0.585 8.525 1.385 ;
      RECT 8.625 13.545 9.425 14.345 ;
      RECT 9.075 0.585 9.875 1.385 ;
  END
END resistor_string_w0p69_l8_u8_d2_m3

END LIBRARY
