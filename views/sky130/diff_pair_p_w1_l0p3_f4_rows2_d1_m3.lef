VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_p_w1_l0p3_f4_rows2_d1_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 6.680 BY 16.780 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.840 4.690 2.640 5.490 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.040 11.290 4.840 12.090 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.940 7.990 3.740 8.790 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.940 1.870 3.740 2.670 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.940 14.110 3.740 14.910 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.210 6.500 0.440 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.240 6.500 0.410 ;
      RECT 0.180 2.475 2.055 2.645 ;
      RECT 0.180 3.415 1.685 4.425 ;
      RECT 0.180 12.355 1.685 13.365 ;
      RECT 0.180 14.135 2.055 14.305 ;
      RECT 0.180 16.370 6.500 16.540 ;
      RECT 0.240 0.240 0.410 16.540 ;
      RECT 1.515 3.415 1.685 4.425 ;
      RECT 1.515 12.355 1.685 13.365 ;
      RECT 2.095 3.585 2.265 4.255 ;
      RECT 2.095 12.525 2.265 13.195 ;
      RECT 2.305 3.015 2.635 3.185 ;
      RECT 2.305 13.595 2.635 13.765 ;
      RECT 2.675 3.415 2.845 4.425 ;
      RECT 2.675 12.355 2.845 13.365 ;
      RECT 2.885 3.015 3.215 3.185 ;
      RECT 2.885 13.595 3.215 13.765 ;
      RECT 3.255 3.415 3.425 4.425 ;
      RECT 3.255 12.355 3.425 13.365 ;
      RECT 3.465 3.015 3.795 3.185 ;
      RECT 3.465 13.595 3.795 13.765 ;
      RECT 3.835 3.415 4.005 4.425 ;
      RECT 3.835 12.355 4.005 13.365 ;
      RECT 4.045 3.015 4.375 3.185 ;
      RECT 4.045 13.595 4.375 13.765 ;
      RECT 4.415 3.585 4.585 4.255 ;
      RECT 4.415 12.525 4.585 13.195 ;
      RECT 4.625 2.475 6.500 2.645 ;
      RECT 4.625 14.135 6.500 14.305 ;
      RECT 4.995 3.415 5.165 4.425 ;
      RECT 4.995 3.415 6.500 4.425 ;
      RECT 4.995 12.355 5.165 13.365 ;
      RECT 4.995 12.355 6.500 13.365 ;
      RECT 6.270 0.240 6.440 16.540 ;
    LAYER met1 ;
      RECT 0.180 16.340 6.500 16.570 ;
      RECT 0.210 0.240 0.440 16.540 ;
      RECT 2.050 3.775 2.310 7.720 ;
      RECT 2.050 9.060 2.310 13.005 ;
      RECT 2.305 2.970 2.635 3.230 ;
      RECT 2.305 13.550 2.635 13.810 ;
      RECT 2.340 0.740 2.600 3.230 ;
      RECT 2.340 13.550 2.600 16.040 ;
      RECT 2.630 3.595 2.890 7.720 ;
      RECT 2.630 9.060 2.890 13.185 ;
      RECT 2.885 2.970 3.215 3.230 ;
      RECT 2.885 13.550 3.215 13.810 ;
      RECT 2.920 0.740 3.180 3.230 ;
      RECT 2.920 13.550 3.180 16.040 ;
      RECT 3.210 3.595 3.470 7.720 ;
      RECT 3.210 9.060 3.470 13.185 ;
      RECT 3.465 2.970 3.795 3.230 ;
      RECT 3.465 13.550 3.795 13.810 ;
      RECT 3.500 0.740 3.760 3.230 ;
      RECT 3.500 13.550 3.760 16.040 ;
      RECT 3.790 3.595 4.050 7.720 ;
      RECT 3.790 9.060 4.050 13.185 ;
      RECT 4.045 2.970 4.375 3.230 ;
      RECT 4.045 13.550 4.375 13.810 ;
      RECT 4.080 0.740 4.340 3.230 ;
      RECT 4.080 13.550 4.340 16.040 ;
      RECT 4.370 3.775 4.630 7.720 ;
      RECT 4.370 9.060 4.630 13.005 ;
      RECT 6.240 0.240 6.470 16.540 ;
    LAYER met2 ;
      RECT 0.740 0.770 5.940 1.570 ;
      RECT 0.740 1.870 5.940 2.670 ;
      RECT 0.740 14.110 5.940 14.910 ;
      RECT 0.740 15.210 5.940 16.010 ;
      RECT 1.340 4.690 5.340 5.490 ;
      RECT 1.340 5.790 5.340 6.590 ;
      RECT 1.340 6.890 5.340 7.690 ;
      RECT 1.340 9.090 5.340 9.890 ;
      RECT 1.340 10.190 5.340 10.990 ;
      RECT 1.340 11.290 5.340 12.090 ;
      RECT 2.940 1.870 3.740 2.670 ;
      RECT 2.940 14.110 3.740 14.910 ;
    LAYER met3 ;
      RECT 0.740 1.870 1.540 16.010 ;
      RECT 1.840 4.690 2.640 9.890 ;
      RECT 2.940 5.790 3.740 10.990 ;
      RECT 4.040 6.890 4.840 12.090 ;
      RECT 5.140 0.770 5.940 14.910 ;
  END
END diff_pair_p_w1_l0p3_f4_rows2_d1_m3

END LIBRARY
