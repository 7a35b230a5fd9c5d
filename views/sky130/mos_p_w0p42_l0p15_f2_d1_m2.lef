VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_p_w0p42_l0p15_f2_d1_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 4.245 BY 4.385 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.135 2.475 2.635 2.975 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.135 3.115 2.635 3.615 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.740 1.095 1.240 1.595 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.210 4.065 0.440 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.240 4.065 0.410 ;
      RECT 0.180 0.840 1.905 1.010 ;
      RECT 0.180 1.830 1.610 2.160 ;
      RECT 0.180 3.975 4.065 4.145 ;
      RECT 0.240 0.240 0.410 4.145 ;
      RECT 1.440 1.830 1.610 2.160 ;
      RECT 1.870 1.830 2.040 2.160 ;
      RECT 2.220 1.380 2.550 1.550 ;
      RECT 2.300 1.830 2.470 2.160 ;
      RECT 2.730 1.830 2.900 2.160 ;
      RECT 2.865 0.840 4.065 1.010 ;
      RECT 3.160 1.830 3.330 2.160 ;
      RECT 3.160 1.830 4.065 2.160 ;
      RECT 3.835 0.240 4.005 4.145 ;
    LAYER met1 ;
      RECT 0.180 3.945 4.065 4.175 ;
      RECT 0.210 0.240 0.440 4.145 ;
      RECT 0.740 1.095 1.240 1.595 ;
      RECT 0.740 1.335 2.550 1.595 ;
      RECT 1.825 1.850 2.085 3.645 ;
      RECT 2.255 1.850 2.515 3.005 ;
      RECT 2.685 1.850 2.945 3.645 ;
      RECT 3.805 0.240 4.035 4.145 ;
    LAYER met2 ;
      RECT 1.265 2.475 3.505 2.975 ;
      RECT 1.265 3.115 3.505 3.615 ;
  END
END mos_p_w0p42_l0p15_f2_d1_m2

END LIBRARY
