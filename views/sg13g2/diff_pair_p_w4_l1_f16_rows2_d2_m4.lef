VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_p_w4_l1_f16_rows2_d2_m4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 30.420 BY 27.760 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 13.170 8.960 14.370 10.160 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 16.050 17.600 17.250 18.800 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 14.610 13.280 15.810 14.480 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 14.610 2.685 15.810 3.885 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 14.610 23.875 15.810 25.075 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.340 30.180 0.500 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.240 27.260 30.180 27.420 ;
      RECT 0.340 0.340 0.500 27.420 ;
      RECT 1.330 0.240 1.490 8.370 ;
      RECT 1.330 0.240 3.610 3.830 ;
      RECT 1.330 4.710 1.490 8.370 ;
      RECT 1.330 19.390 1.490 23.050 ;
      RECT 1.330 19.390 1.490 27.520 ;
      RECT 1.330 23.930 3.610 27.520 ;
      RECT 2.710 0.240 2.870 8.370 ;
      RECT 2.710 4.710 2.870 8.370 ;
      RECT 2.710 19.390 2.870 23.050 ;
      RECT 2.710 19.390 2.870 27.520 ;
      RECT 4.065 5.560 4.275 13.085 ;
      RECT 4.065 14.675 4.275 22.200 ;
      RECT 5.420 4.125 8.440 4.335 ;
      RECT 5.420 4.150 8.440 4.310 ;
      RECT 5.420 23.425 8.440 23.635 ;
      RECT 5.420 23.450 8.440 23.610 ;
      RECT 5.445 4.710 5.655 13.085 ;
      RECT 5.445 14.675 5.655 23.050 ;
      RECT 6.825 1.200 7.035 4.335 ;
      RECT 6.825 4.710 7.035 13.085 ;
      RECT 6.825 14.675 7.035 23.050 ;
      RECT 6.825 23.425 7.035 26.560 ;
      RECT 8.205 4.710 8.415 13.085 ;
      RECT 8.205 14.675 8.415 23.050 ;
      RECT 9.585 4.710 9.795 13.085 ;
      RECT 9.585 14.675 9.795 23.050 ;
      RECT 10.940 4.125 13.960 4.335 ;
      RECT 10.940 4.150 13.960 4.310 ;
      RECT 10.940 23.425 13.960 23.635 ;
      RECT 10.940 23.450 13.960 23.610 ;
      RECT 10.965 4.710 11.175 13.085 ;
      RECT 10.965 14.675 11.175 23.050 ;
      RECT 12.345 1.200 12.555 4.335 ;
      RECT 12.345 4.710 12.555 13.085 ;
      RECT 12.345 14.675 12.555 23.050 ;
      RECT 12.345 23.425 12.555 26.560 ;
      RECT 13.725 4.710 13.935 13.085 ;
      RECT 13.725 14.675 13.935 23.050 ;
      RECT 15.105 4.710 15.315 13.085 ;
      RECT 15.105 14.675 15.315 23.050 ;
      RECT 16.460 4.125 19.480 4.335 ;
      RECT 16.460 4.150 19.480 4.310 ;
      RECT 16.460 23.425 19.480 23.635 ;
      RECT 16.460 23.450 19.480 23.610 ;
      RECT 16.485 4.710 16.695 13.085 ;
      RECT 16.485 14.675 16.695 23.050 ;
      RECT 17.865 1.200 18.075 4.335 ;
      RECT 17.865 4.710 18.075 13.085 ;
      RECT 17.865 14.675 18.075 23.050 ;
      RECT 17.865 23.425 18.075 26.560 ;
      RECT 19.245 4.710 19.455 13.085 ;
      RECT 19.245 14.675 19.455 23.050 ;
      RECT 20.625 4.710 20.835 13.085 ;
      RECT 20.625 14.675 20.835 23.050 ;
      RECT 21.980 4.125 25.000 4.335 ;
      RECT 21.980 4.150 25.000 4.310 ;
      RECT 21.980 23.425 25.000 23.635 ;
      RECT 21.980 23.450 25.000 23.610 ;
      RECT 22.005 4.710 22.215 13.085 ;
      RECT 22.005 14.675 22.215 23.050 ;
      RECT 23.385 1.200 23.595 4.335 ;
      RECT 23.385 4.710 23.595 13.085 ;
      RECT 23.385 14.675 23.595 23.050 ;
      RECT 23.385 23.425 23.595 26.560 ;
      RECT 24.765 4.710 24.975 13.085 ;
      RECT 24.765 14.675 24.975 23.050 ;
      RECT 26.145 5.560 26.355 13.085 ;
      RECT 26.145 14.675 26.355 22.200 ;
      RECT 26.810 0.240 29.090 3.830 ;
      RECT 26.810 23.930 29.090 27.520 ;
      RECT 27.550 0.240 27.710 8.370 ;
      RECT 27.550 4.710 27.710 8.370 ;
      RECT 27.550 19.390 27.710 23.050 ;
      RECT 27.550 19.390 27.710 27.520 ;
      RECT 28.930 0.240 29.090 8.370 ;
      RECT 28.930 4.710 29.090 8.370 ;
      RECT 28.930 19.390 29.090 23.050 ;
      RECT 28.930 19.390 29.090 27.520 ;
      RECT 29.920 0.340 30.080 27.420 ;
    LAYER Metal2 ;
      RECT 1.200 8.960 29.220 10.160 ;
      RECT 1.200 10.400 29.220 11.600 ;
      RECT 1.200 11.840 29.220 13.040 ;
      RECT 1.200 14.720 29.220 15.920 ;
      RECT 1.200 16.160 29.220 17.360 ;
      RECT 1.200 17.600 29.220 18.800 ;
      RECT 5.385 1.245 25.035 2.445 ;
      RECT 5.385 2.685 25.035 3.885 ;
      RECT 5.385 23.875 25.035 25.075 ;
      RECT 5.385 25.315 25.035 26.515 ;
      RECT 14.610 2.685 15.810 3.885 ;
      RECT 14.610 23.875 15.810 25.075 ;
    LAYER Metal3 ;
      RECT 5.385 2.685 6.585 26.515 ;
      RECT 13.170 8.960 14.370 10.160 ;
      RECT 13.170 8.960 14.370 15.920 ;
      RECT 14.610 2.685 15.810 3.885 ;
      RECT 14.610 10.400 15.810 17.360 ;
      RECT 14.610 13.280 15.810 14.480 ;
      RECT 14.610 23.875 15.810 25.075 ;
      RECT 16.050 11.840 17.250 18.800 ;
      RECT 16.050 17.600 17.250 18.800 ;
      RECT 23.835 1.245 25.035 25.075 ;
  END
END diff_pair_p_w4_l1_f16_rows2_d2_m4

END LIBRARY
