VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_p_w2_l0p5_f3_d2_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 9.940 BY 7.710 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.050 4.625 5.850 5.425 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.050 5.665 5.850 6.465 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.200 1.200 2.000 2.000 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.340 9.700 0.500 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.240 7.210 9.700 7.370 ;
      RECT 0.340 0.340 0.500 7.370 ;
      RECT 1.200 1.200 2.000 2.000 ;
      RECT 1.200 1.790 6.020 2.000 ;
      RECT 2.290 0.240 3.820 1.495 ;
      RECT 2.290 2.225 2.450 4.185 ;
      RECT 2.290 2.225 2.450 7.470 ;
      RECT 3.170 2.225 3.330 4.185 ;
      RECT 3.170 2.225 3.330 7.470 ;
      RECT 4.025 2.735 4.235 6.510 ;
      RECT 4.880 1.815 6.020 1.975 ;
      RECT 4.905 2.225 5.115 5.470 ;
      RECT 5.785 2.225 5.995 6.510 ;
      RECT 6.665 2.735 6.875 5.470 ;
      RECT 7.080 0.240 8.610 1.495 ;
      RECT 7.570 2.225 7.730 4.185 ;
      RECT 7.570 2.225 7.730 7.470 ;
      RECT 8.450 2.225 8.610 4.185 ;
      RECT 8.450 2.225 8.610 7.470 ;
      RECT 9.440 0.340 9.600 7.370 ;
    LAYER Metal2 ;
      RECT 1.200 1.200 2.000 2.000 ;
      RECT 2.160 4.625 8.740 5.425 ;
      RECT 2.160 5.665 8.740 6.465 ;
      RECT 5.050 4.625 5.850 5.425 ;
      RECT 5.050 5.665 5.850 6.465 ;
  END
END mos_p_w2_l0p5_f3_d2_m3

END LIBRARY
