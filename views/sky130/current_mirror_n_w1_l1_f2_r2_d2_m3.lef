VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO current_mirror_n_w1_l1_f2_r2_d2_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 22.800 BY 6.715 ;
  PIN ref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.785 3.000 11.585 3.800 ;
    END
  END ref
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.785 4.100 11.585 4.900 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.785 5.200 11.585 6.000 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.155 22.675 0.385 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.185 22.675 0.355 ;
      RECT 0.125 0.785 3.030 0.955 ;
      RECT 0.125 1.725 1.030 2.735 ;
      RECT 0.125 1.725 2.310 2.735 ;
      RECT 0.125 6.360 22.675 6.530 ;
      RECT 0.185 0.185 0.355 6.530 ;
      RECT 0.860 1.725 1.030 2.735 ;
      RECT 2.140 1.725 2.310 2.735 ;
      RECT 3.420 1.895 3.590 2.565 ;
      RECT 4.620 1.325 17.750 1.495 ;
      RECT 4.700 1.725 4.870 2.735 ;
      RECT 5.980 1.725 6.150 2.735 ;
      RECT 7.260 1.725 7.430 2.735 ;
      RECT 8.540 1.725 8.710 2.735 ;
      RECT 9.820 1.725 9.990 2.735 ;
      RECT 11.100 1.725 11.270 2.735 ;
      RECT 12.380 1.725 12.550 2.735 ;
      RECT 13.660 1.725 13.830 2.735 ;
      RECT 14.940 1.725 15.110 2.735 ;
      RECT 16.220 1.725 16.390 2.735 ;
      RECT 17.500 1.725 17.670 2.735 ;
      RECT 18.780 1.895 18.950 2.565 ;
      RECT 19.340 0.785 22.675 0.955 ;
      RECT 20.060 1.725 20.230 2.735 ;
      RECT 20.060 1.725 22.675 2.735 ;
      RECT 21.340 1.725 21.510 2.735 ;
      RECT 21.340 1.725 22.675 2.735 ;
      RECT 22.445 0.185 22.615 6.530 ;
    LAYER met1 ;
      RECT 0.125 6.330 22.675 6.560 ;
      RECT 0.155 0.185 0.385 6.530 ;
      RECT 3.375 2.085 3.635 6.030 ;
      RECT 4.620 1.280 22.115 1.540 ;
      RECT 4.655 1.905 4.915 4.930 ;
      RECT 5.935 1.905 6.195 6.030 ;
      RECT 7.215 1.905 7.475 4.930 ;
      RECT 8.495 1.905 8.755 6.030 ;
      RECT 9.775 1.905 10.035 3.830 ;
      RECT 11.055 1.905 11.315 6.030 ;
      RECT 12.335 1.905 12.595 3.830 ;
      RECT 13.615 1.905 13.875 6.030 ;
      RECT 14.895 1.905 15.155 4.930 ;
      RECT 16.175 1.905 16.435 6.030 ;
      RECT 17.455 1.905 17.715 4.930 ;
      RECT 18.735 2.085 18.995 6.030 ;
      RECT 22.415 0.185 22.645 6.530 ;
    LAYER met2 ;
      RECT 0.685 3.000 22.085 3.800 ;
      RECT 0.685 4.100 21.685 4.900 ;
      RECT 0.685 5.200 21.685 6.000 ;
      RECT 10.785 3.000 11.585 3.800 ;
      RECT 10.785 4.100 11.585 4.900 ;
      RECT 10.785 5.200 11.585 6.000 ;
      RECT 21.825 1.250 22.085 3.800 ;
  END
END current_mirror_n_w1_l1_f2_r2_d2_m3

END LIBRARY
