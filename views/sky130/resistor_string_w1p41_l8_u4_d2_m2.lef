VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w1p41_l8_u4_d2_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 14.810 BY 14.330 ;
  PIN t0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.725 0.585 5.225 1.085 ;
    END
  END t0
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.535 13.245 6.035 13.745 ;
    END
  END t1
  PIN t2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.155 0.585 7.655 1.085 ;
    END
  END t2
  PIN t3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.775 13.245 9.275 13.745 ;
    END
  END t3
  PIN t4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.585 0.585 10.085 1.085 ;
    END
  END t4
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.155 14.685 0.385 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.185 14.685 0.355 ;
      RECT 0.125 13.975 14.685 14.145 ;
      RECT 0.185 0.185 0.355 14.145 ;
      RECT 0.185 1.085 3.880 3.245 ;
      RECT 0.185 11.085 3.880 13.245 ;
      RECT 1.210 1.085 2.260 3.245 ;
      RECT 1.210 11.085 2.260 13.245 ;
      RECT 2.830 1.085 3.880 3.245 ;
      RECT 2.830 11.085 3.880 13.245 ;
      RECT 4.450 1.085 5.500 3.245 ;
      RECT 4.450 11.085 5.500 13.245 ;
      RECT 6.070 1.085 7.120 3.245 ;
      RECT 6.070 11.085 7.120 13.245 ;
      RECT 7.690 1.085 8.740 3.245 ;
      RECT 7.690 11.085 8.740 13.245 ;
      RECT 9.310 1.085 10.360 3.245 ;
      RECT 9.310 11.085 10.360 13.245 ;
      RECT 10.930 1.085 11.980 3.245 ;
      RECT 10.930 1.085 14.625 3.245 ;
      RECT 10.930 11.085 11.980 13.245 ;
      RECT 10.930 11.085 14.625 13.245 ;
      RECT 12.550 1.085 13.600 3.245 ;
      RECT 12.550 11.085 13.600 13.245 ;
      RECT 14.455 0.185 14.625 14.145 ;
    LAYER met1 ;
      RECT 0.125 13.945 14.685 14.175 ;
      RECT 0.155 0.185 0.385 14.145 ;
      RECT 4.450 1.085 5.500 3.245 ;
      RECT 4.450 11.085 5.500 13.245 ;
      RECT 4.450 11.085 7.120 13.245 ;
      RECT 4.725 0.585 5.225 1.085 ;
      RECT 5.535 13.245 6.035 13.745 ;
      RECT 6.070 1.085 7.120 3.245 ;
      RECT 6.070 1.085 8.740 3.245 ;
      RECT 6.070 11.085 7.120 13.245 ;
      RECT 7.155 0.585 7.655 1.085 ;
      RECT 7.690 1.085 8.740 3.245 ;
      RECT 7.690 11.085 8.740 13.245 ;
      RECT 7.690 11.085 10.360 13.245 ;
      RECT 8.775 13.245 9.275 13.745 ;
      RECT 9.310 1.085 10.360 3.245 ;
      RECT 9.310 11.085 10.360 13.245 ;
      RECT 9.585 0.585 10.085 1.085 ;
      RECT 14.425 0.185 14.655 14.145 ;
  END
END resistor_string_w1p41_l8_u4_d2_m2

END LIBRARY
