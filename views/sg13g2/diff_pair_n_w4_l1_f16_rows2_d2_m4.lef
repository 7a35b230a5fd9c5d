VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_n_w4_l1_f16_rows2_d2_m4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 30.540 BY 27.880 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 13.230 9.020 14.430 10.220 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 16.110 17.660 17.310 18.860 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 14.670 13.340 15.870 14.540 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 14.670 2.745 15.870 3.945 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 14.670 23.935 15.870 25.135 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 30.240 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 27.320 30.240 27.480 ;
      RECT 0.400 0.400 0.560 27.480 ;
      RECT 1.390 0.300 1.550 8.430 ;
      RECT 1.390 0.300 3.670 3.890 ;
      RECT 1.390 4.770 1.550 8.430 ;
      RECT 1.390 19.450 1.550 23.110 ;
      RECT 1.390 19.450 1.550 27.580 ;
      RECT 1.390 23.990 3.670 27.580 ;
      RECT 2.770 0.300 2.930 8.430 ;
      RECT 2.770 4.770 2.930 8.430 ;
      RECT 2.770 19.450 2.930 23.110 ;
      RECT 2.770 19.450 2.930 27.580 ;
      RECT 4.125 5.620 4.335 13.145 ;
      RECT 4.125 14.735 4.335 22.260 ;
      RECT 5.480 4.185 8.500 4.395 ;
      RECT 5.480 4.210 8.500 4.370 ;
      RECT 5.480 23.485 8.500 23.695 ;
      RECT 5.480 23.510 8.500 23.670 ;
      RECT 5.505 4.770 5.715 13.145 ;
      RECT 5.505 14.735 5.715 23.110 ;
      RECT 6.885 1.260 7.095 4.395 ;
      RECT 6.885 4.770 7.095 13.145 ;
      RECT 6.885 14.735 7.095 23.110 ;
      RECT 6.885 23.485 7.095 26.620 ;
      RECT 8.265 4.770 8.475 13.145 ;
      RECT 8.265 14.735 8.475 23.110 ;
      RECT 9.645 4.770 9.855 13.145 ;
      RECT 9.645 14.735 9.855 23.110 ;
      RECT 11.000 4.185 14.020 4.395 ;
      RECT 11.000 4.210 14.020 4.370 ;
      RECT 11.000 23.485 14.020 23.695 ;
      RECT 11.000 23.510 14.020 23.670 ;
      RECT 11.025 4.770 11.235 13.145 ;
      RECT 11.025 14.735 11.235 23.110 ;
      RECT 12.405 1.260 12.615 4.395 ;
      RECT 12.405 4.770 12.615 13.145 ;
      RECT 12.405 14.735 12.615 23.110 ;
      RECT 12.405 23.485 12.615 26.620 ;
      RECT 13.785 4.770 13.995 13.145 ;
      RECT 13.785 14.735 13.995 23.110 ;
      RECT 15.165 4.770 15.375 13.145 ;
      RECT 15.165 14.735 15.375 23.110 ;
      RECT 16.520 4.185 19.540 4.395 ;
      RECT 16.520 4.210 19.540 4.370 ;
      RECT 16.520 23.485 19.540 23.695 ;
      RECT 16.520 23.510 19.540 23.670 ;
      RECT 16.545 4.770 16.755 13.145 ;
      RECT 16.545 14.735 16.755 23.110 ;
      RECT 17.925 1.260 18.135 4.395 ;
      RECT 17.925 4.770 18.135 13.145 ;
      RECT 17.925 14.735 18.135 23.110 ;
      RECT 17.925 23.485 18.135 26.620 ;
      RECT 19.305 4.770 19.515 13.145 ;
      RECT 19.305 14.735 19.515 23.110 ;
      RECT 20.685 4.770 20.895 13.145 ;
      RECT 20.685 14.735 20.895 23.110 ;
      RECT 22.040 4.185 25.060 4.395 ;
      RECT 22.040 4.210 25.060 4.370 ;
      RECT 22.040 23.485 25.060 23.695 ;
      RECT 22.040 23.510 25.060 23.670 ;
      RECT 22.065 4.770 22.275 13.145 ;
      RECT 22.065 14.735 22.275 23.110 ;
      RECT 23.445 1.260 23.655 4.395 ;
      RECT 23.445 4.770 23.655 13.145 ;
      RECT 23.445 14.735 23.655 23.110 ;
      RECT 23.445 23.485 23.655 26.620 ;
      RECT 24.825 4.770 25.035 13.145 ;
      RECT 24.825 14.735 25.035 23.110 ;
      RECT 26.205 5.620 26.415 13.145 ;
      RECT 26.205 14.735 26.415 22.260 ;
      RECT 26.870 0.300 29.150 3.890 ;
      RECT 26.870 23.990 29.150 27.580 ;
      RECT 27.610 0.300 27.770 8.430 ;
      RECT 27.610 4.770 27.770 8.430 ;
      RECT 27.610 19.450 27.770 23.110 ;
      RECT 27.610 19.450 27.770 27.580 ;
      RECT 28.990 0.300 29.150 8.430 ;
      RECT 28.990 4.770 29.150 8.430 ;
      RECT 28.990 19.450 29.150 23.110 ;
      RECT 28.990 19.450 29.150 27.580 ;
      RECT 29.980 0.400 30.140 27.480 ;
    LAYER Metal2 ;
      RECT 1.260 9.020 29.280 10.220 ;
      RECT 1.260 10.460 29.280 11.660 ;
      RECT 1.260 11.900 29.280 13.100 ;
      RECT 1.260 14.780 29.280 15.980 ;
      RECT 1.260 16.220 29.280 17.420 ;
      RECT 1.260 17.660 29.280 18.860 ;
      RECT 5.445 1.305 25.095 2.505 ;
      RECT 5.445 2.745 25.095 3.945 ;
      RECT 5.445 23.935 25.095 25.135 ;
      RECT 5.445 25.375 25.095 26.575 ;
      RECT 14.670 2.745 15.870 3.945 ;
      RECT 14.670 23.935 15.870 25.135 ;
    LAYER Metal3 ;
      RECT 5.445 2.745 6.645 26.575 ;
      RECT 13.230 9.020 14.430 10.220 ;
      RECT 13.230 9.020 14.430 15.980 ;
      RECT 14.670 2.745 15.870 3.945 ;
      RECT 14.670 10.460 15.870 17.420 ;
      RECT 14.670 13.340 15.870 14.540 ;
      RECT 14.670 23.935 15.870 25.135 ;
      RECT 16.110 11.900 17.310 18.860 ;
      RECT 16.110 17.660 17.310 18.860 ;
      RECT 23.895 1.305 25.095 25.135 ;
  END
END diff_pair_n_w4_l1_f16_rows2_d2_m4

END LIBRARY
