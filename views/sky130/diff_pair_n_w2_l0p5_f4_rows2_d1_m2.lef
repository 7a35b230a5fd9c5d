VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_n_w2_l0p5_f4_rows2_d1_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 6.570 BY 13.770 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.235 4.715 2.735 5.215 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.835 8.555 4.335 9.055 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.035 6.635 3.535 7.135 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.035 1.355 3.535 1.855 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.035 11.915 3.535 12.415 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.155 6.445 0.385 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.185 6.445 0.355 ;
      RECT 0.125 1.500 1.500 1.670 ;
      RECT 0.125 2.430 1.030 4.460 ;
      RECT 0.125 9.310 1.030 11.340 ;
      RECT 0.125 12.100 1.500 12.270 ;
      RECT 0.125 13.415 6.445 13.585 ;
      RECT 0.185 0.185 0.355 13.585 ;
      RECT 0.860 2.430 1.030 4.460 ;
      RECT 0.860 9.310 1.030 11.340 ;
      RECT 1.640 2.940 1.810 3.950 ;
      RECT 1.640 9.820 1.810 10.830 ;
      RECT 1.950 2.040 2.280 2.210 ;
      RECT 1.950 11.560 2.280 11.730 ;
      RECT 2.420 2.430 2.590 4.460 ;
      RECT 2.420 9.310 2.590 11.340 ;
      RECT 2.730 2.040 3.060 2.210 ;
      RECT 2.730 11.560 3.060 11.730 ;
      RECT 3.200 2.430 3.370 4.460 ;
      RECT 3.200 9.310 3.370 11.340 ;
      RECT 3.510 2.040 3.840 2.210 ;
      RECT 3.510 11.560 3.840 11.730 ;
      RECT 3.980 2.430 4.150 4.460 ;
      RECT 3.980 9.310 4.150 11.340 ;
      RECT 4.290 2.040 4.620 2.210 ;
      RECT 4.290 11.560 4.620 11.730 ;
      RECT 4.760 2.940 4.930 3.950 ;
      RECT 4.760 9.820 4.930 10.830 ;
      RECT 5.070 1.500 6.445 1.670 ;
      RECT 5.070 12.100 6.445 12.270 ;
      RECT 5.540 2.430 5.710 4.460 ;
      RECT 5.540 2.430 6.445 4.460 ;
      RECT 5.540 9.310 5.710 11.340 ;
      RECT 5.540 9.310 6.445 11.340 ;
      RECT 6.215 0.185 6.385 13.585 ;
    LAYER met1 ;
      RECT 0.125 13.385 6.445 13.615 ;
      RECT 0.155 0.185 0.385 13.585 ;
      RECT 1.595 3.120 1.855 6.525 ;
      RECT 1.595 7.245 1.855 10.650 ;
      RECT 1.950 1.995 2.280 2.255 ;
      RECT 1.950 11.515 2.280 11.775 ;
      RECT 1.985 0.685 2.245 2.255 ;
      RECT 1.985 11.515 2.245 13.085 ;
      RECT 2.375 2.580 2.635 6.525 ;
      RECT 2.375 7.245 2.635 11.190 ;
      RECT 2.730 1.995 3.060 2.255 ;
      RECT 2.730 11.515 3.060 11.775 ;
      RECT 2.765 0.685 3.025 2.255 ;
      RECT 2.765 11.515 3.025 13.085 ;
      RECT 3.155 2.580 3.415 6.525 ;
      RECT 3.155 7.245 3.415 11.190 ;
      RECT 3.510 1.995 3.840 2.255 ;
      RECT 3.510 11.515 3.840 11.775 ;
      RECT 3.545 0.685 3.805 2.255 ;
      RECT 3.545 11.515 3.805 13.085 ;
      RECT 3.935 2.580 4.195 6.525 ;
      RECT 3.935 7.245 4.195 11.190 ;
      RECT 4.290 1.995 4.620 2.255 ;
      RECT 4.290 11.515 4.620 11.775 ;
      RECT 4.325 0.685 4.585 2.255 ;
      RECT 4.325 11.515 4.585 13.085 ;
      RECT 4.715 3.120 4.975 6.525 ;
      RECT 4.715 7.245 4.975 10.650 ;
      RECT 6.185 0.185 6.415 13.585 ;
    LAYER met2 ;
      RECT 0.685 4.715 5.885 5.215 ;
      RECT 0.685 5.355 5.885 5.855 ;
      RECT 0.685 5.995 5.885 6.495 ;
      RECT 0.685 7.275 5.885 7.775 ;
      RECT 0.685 7.915 5.885 8.415 ;
      RECT 0.685 8.555 5.885 9.055 ;
      RECT 1.185 0.715 5.385 1.215 ;
      RECT 1.185 1.355 5.385 1.855 ;
      RECT 1.185 11.915 5.385 12.415 ;
      RECT 1.185 12.555 5.385 13.055 ;
    LAYER met3 ;
      RECT 1.185 1.355 1.685 13.055 ;
      RECT 2.235 4.715 2.735 7.775 ;
      RECT 3.035 5.355 3.535 8.415 ;
      RECT 3.835 5.995 4.335 9.055 ;
      RECT 4.885 0.715 5.385 12.415 ;
  END
END diff_pair_n_w2_l0p5_f4_rows2_d1_m2

END LIBRARY
