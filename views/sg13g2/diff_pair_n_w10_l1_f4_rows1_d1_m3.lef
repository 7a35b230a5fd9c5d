VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_n_w10_l1_f4_rows1_d1_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 18.120 BY 19.400 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.660 14.220 9.460 15.020 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.660 15.260 9.460 16.060 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.660 17.340 9.460 18.140 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.660 2.345 9.460 3.145 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.660 1.305 9.460 2.105 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 17.820 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 18.840 17.820 19.000 ;
      RECT 0.400 0.400 0.560 19.000 ;
      RECT 1.390 0.300 1.550 13.690 ;
      RECT 1.390 0.300 2.290 3.090 ;
      RECT 1.390 3.910 1.550 13.690 ;
      RECT 2.745 6.460 2.955 17.145 ;
      RECT 4.010 3.385 4.450 3.595 ;
      RECT 4.010 3.410 4.450 3.570 ;
      RECT 4.125 1.260 4.335 3.595 ;
      RECT 4.125 4.080 4.335 17.145 ;
      RECT 5.505 4.080 5.715 17.145 ;
      RECT 6.770 3.385 7.210 3.595 ;
      RECT 6.770 3.410 7.210 3.570 ;
      RECT 6.885 1.260 7.095 3.595 ;
      RECT 6.885 4.080 7.095 17.145 ;
      RECT 8.265 6.460 8.475 17.145 ;
      RECT 8.840 3.410 9.280 3.570 ;
      RECT 8.980 0.300 9.140 3.570 ;
      RECT 9.645 6.460 9.855 17.145 ;
      RECT 10.910 3.385 11.350 3.595 ;
      RECT 10.910 3.410 11.350 3.570 ;
      RECT 11.025 1.260 11.235 3.595 ;
      RECT 11.025 4.080 11.235 17.145 ;
      RECT 12.405 4.080 12.615 17.145 ;
      RECT 13.670 3.385 14.110 3.595 ;
      RECT 13.670 3.410 14.110 3.570 ;
      RECT 13.785 1.260 13.995 3.595 ;
      RECT 13.785 4.080 13.995 17.145 ;
      RECT 15.165 6.460 15.375 17.145 ;
      RECT 15.830 0.300 16.730 3.090 ;
      RECT 16.570 0.300 16.730 13.690 ;
      RECT 16.570 3.910 16.730 13.690 ;
      RECT 17.560 0.400 17.720 19.000 ;
    LAYER Metal2 ;
      RECT 1.260 14.220 16.860 15.020 ;
      RECT 1.260 15.260 16.860 16.060 ;
      RECT 1.260 16.300 16.860 17.100 ;
      RECT 4.125 1.305 13.995 2.105 ;
      RECT 4.125 2.345 13.995 3.145 ;
      RECT 5.210 17.100 6.010 17.340 ;
      RECT 5.210 17.340 12.910 18.140 ;
      RECT 8.660 1.305 9.460 2.105 ;
      RECT 8.660 2.345 9.460 3.145 ;
      RECT 8.660 14.220 9.460 15.020 ;
      RECT 8.660 15.260 9.460 16.060 ;
      RECT 8.660 17.340 9.460 18.140 ;
      RECT 12.110 17.100 12.910 17.340 ;
  END
END diff_pair_n_w10_l1_f4_rows1_d1_m3

END LIBRARY
