VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_n_w5_l1_f15_d2_m4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 27.435 BY 10.760 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 13.730 7.345 14.930 8.545 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 13.730 8.845 14.930 10.045 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.685 0.685 1.885 1.885 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.155 27.310 0.385 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.185 27.310 0.355 ;
      RECT 0.125 1.130 4.255 1.300 ;
      RECT 0.125 2.200 2.255 6.950 ;
      RECT 0.125 2.200 3.535 6.950 ;
      RECT 0.125 10.405 27.310 10.575 ;
      RECT 0.185 0.185 0.355 10.575 ;
      RECT 2.085 2.200 2.255 6.950 ;
      RECT 3.365 2.200 3.535 6.950 ;
      RECT 4.645 3.390 4.815 5.760 ;
      RECT 5.845 1.670 22.815 1.840 ;
      RECT 5.925 2.200 6.095 6.950 ;
      RECT 7.205 2.200 7.375 6.950 ;
      RECT 8.485 2.200 8.655 6.950 ;
      RECT 9.765 2.200 9.935 6.950 ;
      RECT 11.045 2.200 11.215 6.950 ;
      RECT 12.325 2.200 12.495 6.950 ;
      RECT 13.605 2.200 13.775 6.950 ;
      RECT 14.885 2.200 15.055 6.950 ;
      RECT 16.165 2.200 16.335 6.950 ;
      RECT 17.445 2.200 17.615 6.950 ;
      RECT 18.725 2.200 18.895 6.950 ;
      RECT 20.005 2.200 20.175 6.950 ;
      RECT 21.285 2.200 21.455 6.950 ;
      RECT 22.565 2.200 22.735 6.950 ;
      RECT 23.845 3.390 24.015 5.760 ;
      RECT 24.405 1.130 27.310 1.300 ;
      RECT 25.125 2.200 25.295 6.950 ;
      RECT 25.125 2.200 27.310 6.950 ;
      RECT 26.405 2.200 26.575 6.950 ;
      RECT 26.405 2.200 27.310 6.950 ;
      RECT 27.080 0.185 27.250 10.575 ;
    LAYER met1 ;
      RECT 0.125 10.375 27.310 10.605 ;
      RECT 0.155 0.185 0.385 10.575 ;
      RECT 0.685 0.685 1.885 1.885 ;
      RECT 0.685 1.625 22.815 1.885 ;
      RECT 4.600 3.530 4.860 10.075 ;
      RECT 5.880 2.270 6.140 8.575 ;
      RECT 7.160 2.270 7.420 10.075 ;
      RECT 8.440 2.270 8.700 8.575 ;
      RECT 9.720 2.270 9.980 10.075 ;
      RECT 11.000 2.270 11.260 8.575 ;
      RECT 12.280 2.270 12.540 10.075 ;
      RECT 13.560 2.270 13.820 8.575 ;
      RECT 14.840 2.270 15.100 10.075 ;
      RECT 16.120 2.270 16.380 8.575 ;
      RECT 17.400 2.270 17.660 10.075 ;
      RECT 18.680 2.270 18.940 8.575 ;
      RECT 19.960 2.270 20.220 10.075 ;
      RECT 21.240 2.270 21.500 8.575 ;
      RECT 22.520 2.270 22.780 10.075 ;
      RECT 23.800 3.530 24.060 8.575 ;
      RECT 27.050 0.185 27.280 10.575 ;
    LAYER met2 ;
      RECT 0.685 0.685 1.885 1.885 ;
      RECT 1.910 7.345 26.750 8.545 ;
      RECT 1.910 8.845 26.750 10.045 ;
      RECT 13.730 7.345 14.930 8.545 ;
      RECT 13.730 8.845 14.930 10.045 ;
    LAYER met3 ;
      RECT 0.685 0.685 1.885 1.885 ;
      RECT 13.730 7.345 14.930 8.545 ;
      RECT 13.730 8.845 14.930 10.045 ;
  END
END mos_n_w5_l1_f15_d2_m4

END LIBRARY
