VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_n_w0p42_l0p15_f1_d1_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 3.705 BY 4.275 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.865 2.420 2.365 2.920 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.865 3.060 2.365 3.560 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.685 1.040 1.185 1.540 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.155 3.580 0.385 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.185 3.580 0.355 ;
      RECT 0.125 0.785 1.850 0.955 ;
      RECT 0.125 1.775 1.555 2.105 ;
      RECT 0.125 3.920 3.580 4.090 ;
      RECT 0.185 0.185 0.355 4.090 ;
      RECT 1.385 1.775 1.555 2.105 ;
      RECT 1.815 1.775 1.985 2.105 ;
      RECT 1.950 1.325 2.280 1.495 ;
      RECT 2.245 1.775 2.415 2.105 ;
      RECT 2.380 0.785 3.580 0.955 ;
      RECT 2.675 1.775 2.845 2.105 ;
      RECT 2.675 1.775 3.580 2.105 ;
      RECT 3.350 0.185 3.520 4.090 ;
    LAYER met1 ;
      RECT 0.125 3.890 3.580 4.120 ;
      RECT 0.155 0.185 0.385 4.090 ;
      RECT 0.685 1.040 1.185 1.540 ;
      RECT 0.685 1.280 2.280 1.540 ;
      RECT 1.770 1.795 2.030 3.590 ;
      RECT 2.200 1.795 2.460 2.950 ;
      RECT 3.320 0.185 3.550 4.090 ;
    LAYER met2 ;
      RECT 1.210 2.420 3.020 2.920 ;
      RECT 1.210 3.060 3.020 3.560 ;
  END
END mos_n_w0p42_l0p15_f1_d1_m2

END LIBRARY
