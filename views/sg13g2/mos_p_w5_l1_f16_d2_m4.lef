VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_p_w5_l1_f16_d2_m4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 31.780 BY 11.910 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 15.970 8.025 17.170 9.225 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 15.970 9.465 17.170 10.665 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.200 1.200 2.400 2.400 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.340 31.540 0.500 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.240 11.410 31.540 11.570 ;
      RECT 0.340 0.340 0.500 11.570 ;
      RECT 1.200 1.200 2.400 2.400 ;
      RECT 1.200 2.190 26.360 2.400 ;
      RECT 2.690 0.240 4.970 1.895 ;
      RECT 2.690 2.765 2.850 7.445 ;
      RECT 2.690 2.765 2.850 11.670 ;
      RECT 4.070 2.765 4.230 7.445 ;
      RECT 4.070 2.765 4.230 11.670 ;
      RECT 5.425 3.955 5.635 10.710 ;
      RECT 6.780 2.215 26.360 2.375 ;
      RECT 6.805 2.765 7.015 9.270 ;
      RECT 8.185 2.765 8.395 10.710 ;
      RECT 9.565 2.765 9.775 9.270 ;
      RECT 10.945 2.765 11.155 10.710 ;
      RECT 12.325 2.765 12.535 9.270 ;
      RECT 13.705 2.765 13.915 10.710 ;
      RECT 15.085 2.765 15.295 9.270 ;
      RECT 16.465 2.765 16.675 10.710 ;
      RECT 17.845 2.765 18.055 9.270 ;
      RECT 19.225 2.765 19.435 10.710 ;
      RECT 20.605 2.765 20.815 9.270 ;
      RECT 21.985 2.765 22.195 10.710 ;
      RECT 23.365 2.765 23.575 9.270 ;
      RECT 24.745 2.765 24.955 10.710 ;
      RECT 26.125 2.765 26.335 9.270 ;
      RECT 27.505 3.955 27.715 10.710 ;
      RECT 28.170 0.240 30.450 1.895 ;
      RECT 28.910 2.765 29.070 7.445 ;
      RECT 28.910 2.765 29.070 11.670 ;
      RECT 30.290 2.765 30.450 7.445 ;
      RECT 30.290 2.765 30.450 11.670 ;
      RECT 31.280 0.340 31.440 11.570 ;
    LAYER Metal2 ;
      RECT 1.200 1.200 2.400 2.400 ;
      RECT 2.560 8.025 30.580 9.225 ;
      RECT 2.560 9.465 30.580 10.665 ;
      RECT 15.970 8.025 17.170 9.225 ;
      RECT 15.970 9.465 17.170 10.665 ;
    LAYER Metal3 ;
      RECT 1.200 1.200 2.400 2.400 ;
      RECT 15.970 8.025 17.170 9.225 ;
      RECT 15.970 9.465 17.170 10.665 ;
  END
END mos_p_w5_l1_f16_d2_m4

END LIBRARY
