VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO current_mirror_n_w4p215_l3p305_f2_r3_d1_m2_rw0p395
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 67.060 BY 8.920 ;
  PIN ref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 33.065 6.320 33.565 6.820 ;
    END
  END ref
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 33.065 6.960 33.565 7.460 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 33.065 7.600 33.565 8.100 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.205 66.935 0.435 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.235 66.935 0.405 ;
      RECT 0.125 0.890 3.005 1.060 ;
      RECT 0.125 1.905 1.135 5.975 ;
      RECT 0.125 8.510 66.935 8.680 ;
      RECT 0.235 0.235 0.405 8.680 ;
      RECT 0.965 1.905 1.135 5.975 ;
      RECT 4.550 2.925 4.720 4.955 ;
      RECT 8.055 1.430 58.575 1.600 ;
      RECT 8.135 1.905 8.305 5.975 ;
      RECT 11.720 1.905 11.890 5.975 ;
      RECT 15.305 1.905 15.475 5.975 ;
      RECT 18.890 1.905 19.060 5.975 ;
      RECT 22.475 1.905 22.645 5.975 ;
      RECT 26.060 1.905 26.230 5.975 ;
      RECT 29.645 1.905 29.815 5.975 ;
      RECT 33.230 1.905 33.400 5.975 ;
      RECT 36.815 1.905 36.985 5.975 ;
      RECT 40.400 1.905 40.570 5.975 ;
      RECT 43.985 1.905 44.155 5.975 ;
      RECT 47.570 1.905 47.740 5.975 ;
      RECT 51.155 1.905 51.325 5.975 ;
      RECT 54.740 1.905 54.910 5.975 ;
      RECT 58.325 1.905 58.495 5.975 ;
      RECT 61.910 2.925 62.080 4.955 ;
      RECT 63.620 0.890 66.935 1.060 ;
      RECT 65.495 1.905 65.665 5.975 ;
      RECT 65.495 1.905 66.935 5.975 ;
      RECT 66.650 0.235 66.820 8.680 ;
    LAYER met1 ;
      RECT 0.125 8.480 66.935 8.710 ;
      RECT 0.205 0.235 0.435 8.680 ;
      RECT 4.505 3.075 4.765 8.130 ;
      RECT 8.055 1.385 66.270 1.645 ;
      RECT 8.090 1.995 8.350 7.490 ;
      RECT 11.675 1.995 11.935 8.130 ;
      RECT 15.260 1.995 15.520 7.490 ;
      RECT 18.845 1.995 19.105 8.130 ;
      RECT 22.430 1.995 22.690 7.490 ;
      RECT 26.015 1.995 26.275 8.130 ;
      RECT 29.600 1.995 29.860 6.850 ;
      RECT 33.185 1.995 33.445 8.130 ;
      RECT 36.770 1.995 37.030 6.850 ;
      RECT 40.355 1.995 40.615 8.130 ;
      RECT 43.940 1.995 44.200 7.490 ;
      RECT 47.525 1.995 47.785 8.130 ;
      RECT 51.110 1.995 51.370 7.490 ;
      RECT 54.695 1.995 54.955 8.130 ;
      RECT 58.280 1.995 58.540 7.490 ;
      RECT 61.865 3.075 62.125 8.130 ;
      RECT 66.620 0.235 66.850 8.680 ;
    LAYER met2 ;
      RECT 0.790 6.320 66.240 6.820 ;
      RECT 0.790 6.960 65.840 7.460 ;
      RECT 0.790 7.600 65.840 8.100 ;
      RECT 65.980 1.355 66.240 6.820 ;
  END
END current_mirror_n_w4p215_l3p305_f2_r3_d1_m2_rw0p395

END LIBRARY
