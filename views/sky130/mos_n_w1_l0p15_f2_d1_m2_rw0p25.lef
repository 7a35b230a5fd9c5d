VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_n_w1_l0p15_f2_d1_m2_rw0p25
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 4.055 BY 4.775 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.040 2.960 2.540 3.460 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.040 3.600 2.540 4.100 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.645 1.000 1.145 1.500 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.135 3.930 0.365 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.165 3.930 0.335 ;
      RECT 0.125 0.745 1.810 0.915 ;
      RECT 0.125 1.685 1.515 2.695 ;
      RECT 0.125 4.440 3.930 4.610 ;
      RECT 0.165 0.165 0.335 4.610 ;
      RECT 1.345 1.685 1.515 2.695 ;
      RECT 1.775 1.855 1.945 2.525 ;
      RECT 2.125 1.285 2.455 1.455 ;
      RECT 2.205 1.685 2.375 2.695 ;
      RECT 2.635 1.855 2.805 2.525 ;
      RECT 2.770 0.745 3.930 0.915 ;
      RECT 3.065 1.685 3.235 2.695 ;
      RECT 3.065 1.685 3.930 2.695 ;
      RECT 3.720 0.165 3.890 4.610 ;
    LAYER met1 ;
      RECT 0.125 4.410 3.930 4.640 ;
      RECT 0.135 0.165 0.365 4.610 ;
      RECT 0.645 1.000 1.145 1.500 ;
      RECT 0.645 1.240 2.455 1.500 ;
      RECT 1.730 2.045 1.990 4.130 ;
      RECT 2.160 1.865 2.420 3.490 ;
      RECT 2.590 2.045 2.850 4.130 ;
      RECT 3.690 0.165 3.920 4.610 ;
    LAYER met2 ;
      RECT 1.170 2.960 3.410 3.460 ;
      RECT 1.170 3.600 3.410 4.100 ;
  END
END mos_n_w1_l0p15_f2_d1_m2_rw0p25

END LIBRARY
