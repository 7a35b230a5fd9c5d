VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_p_w0p3_l0p13_f2_d1_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 5.520 BY 5.345 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.840 2.860 3.340 3.360 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.840 3.600 3.340 4.100 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.200 1.435 1.700 1.935 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.340 5.280 0.500 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.240 4.845 5.280 5.005 ;
      RECT 0.340 0.340 0.500 5.005 ;
      RECT 1.200 1.435 1.700 1.935 ;
      RECT 1.200 1.725 3.310 1.935 ;
      RECT 1.990 0.240 2.455 1.430 ;
      RECT 1.990 2.160 2.150 2.420 ;
      RECT 1.990 2.160 2.150 5.105 ;
      RECT 2.475 2.160 2.685 4.145 ;
      RECT 2.870 1.750 3.310 1.910 ;
      RECT 2.985 2.160 3.195 3.405 ;
      RECT 3.495 2.160 3.705 4.145 ;
      RECT 3.725 0.240 4.190 1.430 ;
      RECT 4.030 2.160 4.190 2.420 ;
      RECT 4.030 2.160 4.190 5.105 ;
      RECT 5.020 0.340 5.180 5.005 ;
    LAYER Metal2 ;
      RECT 1.860 2.860 4.320 3.360 ;
      RECT 1.860 3.600 4.320 4.100 ;
  END
END mos_p_w0p3_l0p13_f2_d1_m2

END LIBRARY
