VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_p_w2_l0p5_f8_rows1_d2_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 18.380 BY 7.930 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.940 4.770 9.440 5.270 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.940 5.410 9.440 5.910 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.940 6.690 9.440 7.190 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.940 1.410 9.440 1.910 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.940 0.770 9.440 1.270 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.210 18.200 0.440 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.240 18.200 0.410 ;
      RECT 0.180 1.555 2.335 1.725 ;
      RECT 0.180 2.485 1.085 4.515 ;
      RECT 0.180 2.485 1.865 4.515 ;
      RECT 0.180 7.520 18.200 7.690 ;
      RECT 0.240 0.240 0.410 7.690 ;
      RECT 0.915 2.485 1.085 4.515 ;
      RECT 1.695 2.485 1.865 4.515 ;
      RECT 2.475 2.995 2.645 4.005 ;
      RECT 3.175 2.095 5.065 2.265 ;
      RECT 3.255 2.485 3.425 4.515 ;
      RECT 4.035 2.485 4.205 4.515 ;
      RECT 4.815 2.485 4.985 4.515 ;
      RECT 5.595 2.485 5.765 4.515 ;
      RECT 6.295 2.095 8.185 2.265 ;
      RECT 6.375 2.485 6.545 4.515 ;
      RECT 7.155 2.485 7.325 4.515 ;
      RECT 7.935 2.485 8.105 4.515 ;
      RECT 8.715 2.995 8.885 4.005 ;
      RECT 9.025 2.095 9.355 2.265 ;
      RECT 9.105 0.180 9.275 2.265 ;
      RECT 9.495 2.995 9.665 4.005 ;
      RECT 10.195 2.095 12.085 2.265 ;
      RECT 10.275 2.485 10.445 4.515 ;
      RECT 11.055 2.485 11.225 4.515 ;
      RECT 11.835 2.485 12.005 4.515 ;
      RECT 12.615 2.485 12.785 4.515 ;
      RECT 13.315 2.095 15.205 2.265 ;
      RECT 13.395 2.485 13.565 4.515 ;
      RECT 14.175 2.485 14.345 4.515 ;
      RECT 14.955 2.485 15.125 4.515 ;
      RECT 15.735 2.995 15.905 4.005 ;
      RECT 16.045 1.555 18.200 1.725 ;
      RECT 16.515 2.485 16.685 4.515 ;
      RECT 16.515 2.485 18.200 4.515 ;
      RECT 17.295 2.485 17.465 4.515 ;
      RECT 17.295 2.485 18.200 4.515 ;
      RECT 17.970 0.240 18.140 7.690 ;
    LAYER met1 ;
      RECT 0.180 7.490 18.200 7.720 ;
      RECT 0.210 0.240 0.440 7.690 ;
      RECT 2.430 3.175 2.690 6.580 ;
      RECT 3.175 2.050 5.065 2.310 ;
      RECT 3.210 2.635 3.470 6.580 ;
      RECT 3.990 0.740 4.250 2.310 ;
      RECT 3.990 2.635 4.250 6.580 ;
      RECT 4.770 2.635 5.030 6.580 ;
      RECT 5.550 2.635 5.810 6.580 ;
      RECT 6.295 2.050 8.185 2.310 ;
      RECT 6.330 2.635 6.590 6.580 ;
      RECT 7.110 0.740 7.370 2.310 ;
      RECT 7.110 2.635 7.370 6.580 ;
      RECT 7.890 2.635 8.150 6.580 ;
      RECT 8.670 3.175 8.930 6.580 ;
      RECT 9.450 3.175 9.710 6.580 ;
      RECT 10.195 2.050 12.085 2.310 ;
      RECT 10.230 2.635 10.490 6.580 ;
      RECT 11.010 0.740 11.270 2.310 ;
      RECT 11.010 2.635 11.270 6.580 ;
      RECT 11.790 2.635 12.050 6.580 ;
      RECT 12.570 2.635 12.830 6.580 ;
      RECT 13.315 2.050 15.205 2.310 ;
      RECT 13.350 2.635 13.610 6.580 ;
      RECT 14.130 0.740 14.390 2.310 ;
      RECT 14.130 2.635 14.390 6.580 ;
      RECT 14.910 2.635 15.170 6.580 ;
      RECT 15.690 3.175 15.950 6.580 ;
      RECT 17.940 0.240 18.170 7.690 ;
    LAYER met2 ;
      RECT 0.740 4.770 17.640 5.270 ;
      RECT 0.740 5.410 17.640 5.910 ;
      RECT 0.740 6.050 17.640 6.550 ;
      RECT 3.990 0.770 14.390 1.270 ;
      RECT 3.990 1.410 14.390 1.910 ;
      RECT 5.430 6.550 5.930 6.690 ;
      RECT 5.430 6.690 12.950 7.190 ;
      RECT 12.450 6.550 12.950 6.690 ;
  END
END diff_pair_p_w2_l0p5_f8_rows1_d2_m2

END LIBRARY
