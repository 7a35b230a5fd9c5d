VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_n_w0p3_l0p13_f8_rows2_d1_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 8.040 BY 12.780 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.030 3.920 3.530 4.420 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.510 8.360 5.010 8.860 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.770 6.140 4.270 6.640 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.770 2.045 4.270 2.545 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.770 10.235 4.270 10.735 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 7.740 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 12.220 7.740 12.380 ;
      RECT 0.400 0.400 0.560 12.380 ;
      RECT 1.390 0.300 1.550 3.480 ;
      RECT 1.390 0.300 1.855 2.490 ;
      RECT 1.390 3.220 1.550 3.480 ;
      RECT 1.390 9.300 1.550 9.560 ;
      RECT 1.390 9.300 1.550 12.480 ;
      RECT 1.390 10.290 1.855 12.480 ;
      RECT 1.875 3.220 2.085 5.945 ;
      RECT 1.875 6.835 2.085 9.560 ;
      RECT 2.270 2.785 2.710 2.995 ;
      RECT 2.270 2.810 2.710 2.970 ;
      RECT 2.270 9.785 2.710 9.995 ;
      RECT 2.270 9.810 2.710 9.970 ;
      RECT 2.385 1.260 2.595 2.995 ;
      RECT 2.385 3.220 2.595 5.945 ;
      RECT 2.385 6.835 2.595 9.560 ;
      RECT 2.385 9.785 2.595 11.520 ;
      RECT 2.895 3.220 3.105 5.945 ;
      RECT 2.895 6.835 3.105 9.560 ;
      RECT 3.290 2.785 3.730 2.995 ;
      RECT 3.290 2.810 3.730 2.970 ;
      RECT 3.290 9.785 3.730 9.995 ;
      RECT 3.290 9.810 3.730 9.970 ;
      RECT 3.405 1.260 3.615 2.995 ;
      RECT 3.405 3.220 3.615 5.945 ;
      RECT 3.405 6.835 3.615 9.560 ;
      RECT 3.405 9.785 3.615 11.520 ;
      RECT 3.915 3.220 4.125 5.945 ;
      RECT 3.915 6.835 4.125 9.560 ;
      RECT 4.310 2.785 4.750 2.995 ;
      RECT 4.310 2.810 4.750 2.970 ;
      RECT 4.310 9.785 4.750 9.995 ;
      RECT 4.310 9.810 4.750 9.970 ;
      RECT 4.425 1.260 4.635 2.995 ;
      RECT 4.425 3.220 4.635 5.945 ;
      RECT 4.425 6.835 4.635 9.560 ;
      RECT 4.425 9.785 4.635 11.520 ;
      RECT 4.935 3.220 5.145 5.945 ;
      RECT 4.935 6.835 5.145 9.560 ;
      RECT 5.330 2.785 5.770 2.995 ;
      RECT 5.330 2.810 5.770 2.970 ;
      RECT 5.330 9.785 5.770 9.995 ;
      RECT 5.330 9.810 5.770 9.970 ;
      RECT 5.445 1.260 5.655 2.995 ;
      RECT 5.445 3.220 5.655 5.945 ;
      RECT 5.445 6.835 5.655 9.560 ;
      RECT 5.445 9.785 5.655 11.520 ;
      RECT 5.955 3.220 6.165 5.945 ;
      RECT 5.955 6.835 6.165 9.560 ;
      RECT 6.185 0.300 6.650 2.490 ;
      RECT 6.185 10.290 6.650 12.480 ;
      RECT 6.490 0.300 6.650 3.480 ;
      RECT 6.490 3.220 6.650 3.480 ;
      RECT 6.490 9.300 6.650 9.560 ;
      RECT 6.490 9.300 6.650 12.480 ;
      RECT 7.480 0.400 7.640 12.380 ;
    LAYER Metal2 ;
      RECT 1.260 3.920 6.780 4.420 ;
      RECT 1.260 4.660 6.780 5.160 ;
      RECT 1.260 5.400 6.780 5.900 ;
      RECT 1.260 6.880 6.780 7.380 ;
      RECT 1.260 7.620 6.780 8.120 ;
      RECT 1.260 8.360 6.780 8.860 ;
      RECT 1.645 1.305 6.395 1.805 ;
      RECT 1.645 2.045 6.395 2.545 ;
      RECT 1.645 10.235 6.395 10.735 ;
      RECT 1.645 10.975 6.395 11.475 ;
    LAYER Metal3 ;
      RECT 1.645 2.045 2.145 11.475 ;
      RECT 3.030 3.920 3.530 7.380 ;
      RECT 3.770 4.660 4.270 8.120 ;
      RECT 4.510 5.400 5.010 8.860 ;
      RECT 5.895 1.305 6.395 10.735 ;
  END
END diff_pair_n_w0p3_l0p13_f8_rows2_d1_m2

END LIBRARY
