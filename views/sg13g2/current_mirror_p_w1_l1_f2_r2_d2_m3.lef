VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO current_mirror_p_w1_l1_f2_r2_d2_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 25.385 BY 7.685 ;
  PIN ref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.050 3.560 12.850 4.360 ;
    END
  END ref
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.050 4.600 12.850 5.400 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.050 5.640 12.850 6.440 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.340 25.145 0.500 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.240 7.185 25.145 7.345 ;
      RECT 0.340 0.340 0.500 7.345 ;
      RECT 1.330 0.240 3.610 1.430 ;
      RECT 1.330 2.170 1.490 3.110 ;
      RECT 1.330 2.170 1.490 7.445 ;
      RECT 2.710 2.170 2.870 3.110 ;
      RECT 2.710 2.170 2.870 7.445 ;
      RECT 4.065 2.340 4.275 6.485 ;
      RECT 5.420 1.725 24.185 1.935 ;
      RECT 5.420 1.750 19.480 1.910 ;
      RECT 5.445 2.170 5.655 5.445 ;
      RECT 6.825 2.170 7.035 6.485 ;
      RECT 8.205 2.170 8.415 5.445 ;
      RECT 9.585 2.170 9.795 6.485 ;
      RECT 10.965 2.170 11.175 4.405 ;
      RECT 12.345 2.170 12.555 6.485 ;
      RECT 13.725 2.170 13.935 4.405 ;
      RECT 15.105 2.170 15.315 6.485 ;
      RECT 16.485 2.170 16.695 5.445 ;
      RECT 17.865 2.170 18.075 6.485 ;
      RECT 19.245 2.170 19.455 5.445 ;
      RECT 20.625 2.340 20.835 6.485 ;
      RECT 21.290 0.240 23.570 1.430 ;
      RECT 22.030 2.170 22.190 3.110 ;
      RECT 22.030 2.170 22.190 7.445 ;
      RECT 23.410 2.170 23.570 3.110 ;
      RECT 23.410 2.170 23.570 7.445 ;
      RECT 24.885 0.340 25.045 7.345 ;
    LAYER Metal2 ;
      RECT 1.200 3.560 24.140 4.360 ;
      RECT 1.200 4.600 23.700 5.400 ;
      RECT 1.200 5.640 23.700 6.440 ;
      RECT 12.050 3.560 12.850 4.360 ;
      RECT 12.050 4.600 12.850 5.400 ;
      RECT 12.050 5.640 12.850 6.440 ;
      RECT 23.940 1.680 24.140 4.360 ;
  END
END current_mirror_p_w1_l1_f2_r2_d2_m3

END LIBRARY
