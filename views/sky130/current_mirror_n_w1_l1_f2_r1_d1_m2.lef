VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO current_mirror_n_w1_l1_f2_r1_d1_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 15.120 BY 5.495 ;
  PIN ref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.095 3.000 7.595 3.500 ;
    END
  END ref
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.095 3.640 7.595 4.140 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.095 4.280 7.595 4.780 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.155 14.995 0.385 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.185 14.995 0.355 ;
      RECT 0.125 0.785 1.750 0.955 ;
      RECT 0.125 1.725 1.030 2.735 ;
      RECT 0.125 5.140 14.995 5.310 ;
      RECT 0.185 0.185 0.355 5.310 ;
      RECT 0.860 1.725 1.030 2.735 ;
      RECT 2.140 1.895 2.310 2.565 ;
      RECT 3.340 1.325 11.350 1.495 ;
      RECT 3.420 1.725 3.590 2.735 ;
      RECT 4.700 1.725 4.870 2.735 ;
      RECT 5.980 1.725 6.150 2.735 ;
      RECT 7.260 1.725 7.430 2.735 ;
      RECT 8.540 1.725 8.710 2.735 ;
      RECT 9.820 1.725 9.990 2.735 ;
      RECT 11.100 1.725 11.270 2.735 ;
      RECT 12.380 1.895 12.550 2.565 ;
      RECT 12.940 0.785 14.995 0.955 ;
      RECT 13.660 1.725 13.830 2.735 ;
      RECT 13.660 1.725 14.995 2.735 ;
      RECT 14.765 0.185 14.935 5.310 ;
    LAYER met1 ;
      RECT 0.125 5.110 14.995 5.340 ;
      RECT 0.155 0.185 0.385 5.310 ;
      RECT 2.095 2.085 2.355 4.810 ;
      RECT 3.340 1.280 14.435 1.540 ;
      RECT 3.375 1.905 3.635 4.170 ;
      RECT 4.655 1.905 4.915 4.810 ;
      RECT 5.935 1.905 6.195 3.530 ;
      RECT 7.215 1.905 7.475 4.810 ;
      RECT 8.495 1.905 8.755 3.530 ;
      RECT 9.775 1.905 10.035 4.810 ;
      RECT 11.055 1.905 11.315 4.170 ;
      RECT 12.335 2.085 12.595 4.810 ;
      RECT 14.735 0.185 14.965 5.310 ;
    LAYER met2 ;
      RECT 0.685 3.000 14.405 3.500 ;
      RECT 0.685 3.640 14.005 4.140 ;
      RECT 0.685 4.280 14.005 4.780 ;
      RECT 14.145 1.250 14.405 3.500 ;
  END
END current_mirror_n_w1_l1_f2_r1_d1_m2

END LIBRARY
