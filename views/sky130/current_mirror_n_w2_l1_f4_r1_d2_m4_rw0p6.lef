VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO current_mirror_n_w2_l1_f4_r1_d2_m4_rw0p6
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 28.540 BY 9.535 ;
  PIN ref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 13.455 4.310 14.655 5.510 ;
    END
  END ref
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 13.455 5.810 14.655 7.010 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 13.455 7.310 14.655 8.510 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.140 28.415 0.710 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.170 28.415 0.680 ;
      RECT 0.125 1.095 3.340 1.265 ;
      RECT 0.125 2.025 1.340 4.055 ;
      RECT 0.125 2.025 2.620 4.055 ;
      RECT 0.125 8.855 28.415 9.365 ;
      RECT 0.170 0.170 0.680 9.365 ;
      RECT 1.170 2.025 1.340 4.055 ;
      RECT 2.450 2.025 2.620 4.055 ;
      RECT 3.730 2.535 3.900 3.545 ;
      RECT 4.930 1.635 23.180 1.805 ;
      RECT 5.010 2.025 5.180 4.055 ;
      RECT 6.290 2.025 6.460 4.055 ;
      RECT 7.570 2.025 7.740 4.055 ;
      RECT 8.850 2.025 9.020 4.055 ;
      RECT 10.130 2.025 10.300 4.055 ;
      RECT 11.410 2.025 11.580 4.055 ;
      RECT 12.690 2.025 12.860 4.055 ;
      RECT 13.970 2.025 14.140 4.055 ;
      RECT 15.250 2.025 15.420 4.055 ;
      RECT 16.530 2.025 16.700 4.055 ;
      RECT 17.810 2.025 17.980 4.055 ;
      RECT 19.090 2.025 19.260 4.055 ;
      RECT 20.370 2.025 20.540 4.055 ;
      RECT 21.650 2.025 21.820 4.055 ;
      RECT 22.930 2.025 23.100 4.055 ;
      RECT 24.210 2.535 24.380 3.545 ;
      RECT 24.770 1.095 28.415 1.265 ;
      RECT 25.490 2.025 25.660 4.055 ;
      RECT 25.490 2.025 28.415 4.055 ;
      RECT 26.770 2.025 26.940 4.055 ;
      RECT 26.770 2.025 28.415 4.055 ;
      RECT 27.860 0.170 28.370 9.365 ;
    LAYER met1 ;
      RECT 0.125 8.825 28.415 9.395 ;
      RECT 0.140 0.170 0.710 9.365 ;
      RECT 3.685 2.715 3.945 8.540 ;
      RECT 4.930 1.590 27.545 1.850 ;
      RECT 4.965 2.175 5.225 7.040 ;
      RECT 6.245 2.175 6.505 8.540 ;
      RECT 7.525 2.175 7.785 7.040 ;
      RECT 8.805 2.175 9.065 8.540 ;
      RECT 10.085 2.175 10.345 5.540 ;
      RECT 11.365 2.175 11.625 8.540 ;
      RECT 12.645 2.175 12.905 5.540 ;
      RECT 13.925 2.175 14.185 8.540 ;
      RECT 15.205 2.175 15.465 5.540 ;
      RECT 16.485 2.175 16.745 8.540 ;
      RECT 17.765 2.175 18.025 5.540 ;
      RECT 19.045 2.175 19.305 8.540 ;
      RECT 20.325 2.175 20.585 7.040 ;
      RECT 21.605 2.175 21.865 8.540 ;
      RECT 22.885 2.175 23.145 7.040 ;
      RECT 24.165 2.715 24.425 8.540 ;
      RECT 27.830 0.170 28.400 9.365 ;
    LAYER met2 ;
      RECT 0.995 4.310 27.515 5.510 ;
      RECT 0.995 5.810 27.115 7.010 ;
      RECT 0.995 7.310 27.115 8.510 ;
      RECT 13.455 4.310 14.655 5.510 ;
      RECT 13.455 5.810 14.655 7.010 ;
      RECT 13.455 7.310 14.655 8.510 ;
      RECT 27.255 1.560 27.515 5.510 ;
    LAYER met3 ;
      RECT 13.455 4.310 14.655 5.510 ;
      RECT 13.455 5.810 14.655 7.010 ;
      RECT 13.455 7.310 14.655 8.510 ;
  END
END current_mirror_n_w2_l1_f4_r1_d2_m4_rw0p6

END LIBRARY
