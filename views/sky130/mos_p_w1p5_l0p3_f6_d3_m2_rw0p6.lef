VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_p_w1p5_l0p3_f6_d3_m2_rw0p6
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 10.105 BY 6.085 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.065 3.865 5.565 4.365 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.065 4.505 5.565 5.005 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.050 1.405 1.550 1.905 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.195 9.925 0.765 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.225 9.925 0.735 ;
      RECT 0.180 1.150 3.450 1.320 ;
      RECT 0.180 2.170 1.920 3.520 ;
      RECT 0.180 2.170 2.500 3.520 ;
      RECT 0.180 2.170 3.080 3.520 ;
      RECT 0.180 5.350 9.925 5.860 ;
      RECT 0.225 0.225 0.735 5.860 ;
      RECT 1.750 2.170 1.920 3.520 ;
      RECT 2.330 2.170 2.500 3.520 ;
      RECT 2.910 2.170 3.080 3.520 ;
      RECT 3.490 2.510 3.660 3.180 ;
      RECT 3.990 1.690 6.640 1.860 ;
      RECT 4.070 2.170 4.240 3.520 ;
      RECT 4.650 2.170 4.820 3.520 ;
      RECT 5.230 2.170 5.400 3.520 ;
      RECT 5.810 2.170 5.980 3.520 ;
      RECT 6.390 2.170 6.560 3.520 ;
      RECT 6.970 2.510 7.140 3.180 ;
      RECT 7.180 1.150 9.925 1.320 ;
      RECT 7.550 2.170 7.720 3.520 ;
      RECT 7.550 2.170 9.925 3.520 ;
      RECT 8.130 2.170 8.300 3.520 ;
      RECT 8.130 2.170 9.925 3.520 ;
      RECT 8.710 2.170 8.880 3.520 ;
      RECT 8.710 2.170 9.925 3.520 ;
      RECT 9.370 0.225 9.880 5.860 ;
    LAYER met1 ;
      RECT 0.180 5.320 9.925 5.890 ;
      RECT 0.195 0.225 0.765 5.860 ;
      RECT 1.050 1.405 1.550 1.905 ;
      RECT 1.050 1.645 6.640 1.905 ;
      RECT 3.445 2.700 3.705 5.035 ;
      RECT 4.025 2.340 4.285 4.395 ;
      RECT 4.605 2.340 4.865 5.035 ;
      RECT 5.185 2.340 5.445 4.395 ;
      RECT 5.765 2.340 6.025 5.035 ;
      RECT 6.345 2.340 6.605 4.395 ;
      RECT 6.925 2.700 7.185 5.035 ;
      RECT 9.340 0.225 9.910 5.860 ;
    LAYER met2 ;
      RECT 1.575 3.865 9.055 4.365 ;
      RECT 1.575 4.505 9.055 5.005 ;
  END
END mos_p_w1p5_l0p3_f6_d3_m2_rw0p6

END LIBRARY
