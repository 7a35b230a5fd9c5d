VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_p_w1p5_l0p3_f6_d3_m2_rw1p5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 13.920 BY 8.825 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.040 5.200 7.540 5.700 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.040 5.940 7.540 6.440 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.340 2.575 2.840 3.075 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.400 13.680 1.580 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.240 7.245 13.680 8.425 ;
      RECT 0.400 0.400 1.580 8.425 ;
      RECT 2.340 2.575 2.840 3.075 ;
      RECT 2.340 2.865 8.780 3.075 ;
      RECT 3.130 0.240 5.040 2.570 ;
      RECT 3.130 3.390 3.290 4.670 ;
      RECT 3.130 3.390 3.290 8.585 ;
      RECT 3.810 3.390 3.970 4.670 ;
      RECT 3.810 3.390 3.970 8.585 ;
      RECT 4.490 3.390 4.650 4.670 ;
      RECT 4.490 3.390 4.650 8.585 ;
      RECT 5.145 3.730 5.355 6.485 ;
      RECT 5.800 2.890 8.780 3.050 ;
      RECT 5.825 3.390 6.035 5.745 ;
      RECT 6.505 3.390 6.715 6.485 ;
      RECT 7.185 3.390 7.395 5.745 ;
      RECT 7.865 3.390 8.075 6.485 ;
      RECT 8.545 3.390 8.755 5.745 ;
      RECT 9.225 3.730 9.435 6.485 ;
      RECT 9.540 0.240 11.450 2.570 ;
      RECT 9.930 3.390 10.090 4.670 ;
      RECT 9.930 3.390 10.090 8.585 ;
      RECT 10.610 3.390 10.770 4.670 ;
      RECT 10.610 3.390 10.770 8.585 ;
      RECT 11.290 3.390 11.450 4.670 ;
      RECT 11.290 3.390 11.450 8.585 ;
      RECT 12.340 0.400 13.520 8.425 ;
    LAYER Metal2 ;
      RECT 3.000 5.200 11.580 5.700 ;
      RECT 3.000 5.940 11.580 6.440 ;
  END
END mos_p_w1p5_l0p3_f6_d3_m2_rw1p5

END LIBRARY
