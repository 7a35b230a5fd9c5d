VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_p_w2_l0p5_f3_d2_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 8.285 BY 6.725 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.155 4.055 4.955 4.855 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.155 5.155 4.955 5.955 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.740 0.795 1.540 1.595 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.210 8.105 0.440 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.240 8.105 0.410 ;
      RECT 0.180 0.840 3.160 1.010 ;
      RECT 0.180 1.770 1.910 3.800 ;
      RECT 0.180 1.770 2.690 3.800 ;
      RECT 0.180 6.315 8.105 6.485 ;
      RECT 0.240 0.240 0.410 6.485 ;
      RECT 1.740 1.770 1.910 3.800 ;
      RECT 2.520 1.770 2.690 3.800 ;
      RECT 3.300 2.280 3.470 3.290 ;
      RECT 4.000 1.380 5.110 1.550 ;
      RECT 4.080 1.770 4.250 3.800 ;
      RECT 4.860 1.770 5.030 3.800 ;
      RECT 5.640 2.280 5.810 3.290 ;
      RECT 5.950 0.840 8.105 1.010 ;
      RECT 6.420 1.770 6.590 3.800 ;
      RECT 6.420 1.770 8.105 3.800 ;
      RECT 7.200 1.770 7.370 3.800 ;
      RECT 7.200 1.770 8.105 3.800 ;
      RECT 7.875 0.240 8.045 6.485 ;
    LAYER met1 ;
      RECT 0.180 6.285 8.105 6.515 ;
      RECT 0.210 0.240 0.440 6.485 ;
      RECT 0.740 0.795 1.540 1.595 ;
      RECT 0.740 1.335 5.110 1.595 ;
      RECT 3.255 2.460 3.515 5.985 ;
      RECT 4.035 1.920 4.295 4.885 ;
      RECT 4.815 1.920 5.075 5.985 ;
      RECT 5.595 2.460 5.855 4.885 ;
      RECT 7.845 0.240 8.075 6.485 ;
    LAYER met2 ;
      RECT 0.740 0.795 1.540 1.595 ;
      RECT 1.565 4.055 7.545 4.855 ;
      RECT 1.565 5.155 7.545 5.955 ;
      RECT 4.155 4.055 4.955 4.855 ;
      RECT 4.155 5.155 4.955 5.955 ;
  END
END mos_p_w2_l0p5_f3_d2_m3

END LIBRARY
