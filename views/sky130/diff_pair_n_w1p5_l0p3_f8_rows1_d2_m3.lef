VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_n_w1p5_l0p3_f8_rows1_d2_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 14.070 BY 9.920 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.635 5.135 7.435 5.935 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.635 6.235 7.435 7.035 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.635 8.435 7.435 9.235 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.635 1.815 7.435 2.615 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.635 0.715 7.435 1.515 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.155 13.945 0.385 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.185 13.945 0.355 ;
      RECT 0.125 2.420 1.980 2.590 ;
      RECT 0.125 3.440 1.030 4.790 ;
      RECT 0.125 3.440 1.610 4.790 ;
      RECT 0.125 9.565 13.945 9.735 ;
      RECT 0.185 0.185 0.355 9.735 ;
      RECT 0.860 3.440 1.030 4.790 ;
      RECT 1.440 3.440 1.610 4.790 ;
      RECT 2.020 3.780 2.190 4.450 ;
      RECT 2.520 2.960 4.010 3.130 ;
      RECT 2.600 3.440 2.770 4.790 ;
      RECT 3.180 3.440 3.350 4.790 ;
      RECT 3.760 3.440 3.930 4.790 ;
      RECT 4.340 3.440 4.510 4.790 ;
      RECT 4.840 2.960 6.330 3.130 ;
      RECT 4.920 3.440 5.090 4.790 ;
      RECT 5.500 3.440 5.670 4.790 ;
      RECT 6.080 3.440 6.250 4.790 ;
      RECT 6.660 3.780 6.830 4.450 ;
      RECT 6.870 2.960 7.200 3.130 ;
      RECT 6.950 0.125 7.120 3.130 ;
      RECT 7.240 3.780 7.410 4.450 ;
      RECT 7.740 2.960 9.230 3.130 ;
      RECT 7.820 3.440 7.990 4.790 ;
      RECT 8.400 3.440 8.570 4.790 ;
      RECT 8.980 3.440 9.150 4.790 ;
      RECT 9.560 3.440 9.730 4.790 ;
      RECT 10.060 2.960 11.550 3.130 ;
      RECT 10.140 3.440 10.310 4.790 ;
      RECT 10.720 3.440 10.890 4.790 ;
      RECT 11.300 3.440 11.470 4.790 ;
      RECT 11.880 3.780 12.050 4.450 ;
      RECT 12.090 2.420 13.945 2.590 ;
      RECT 12.460 3.440 12.630 4.790 ;
      RECT 12.460 3.440 13.945 4.790 ;
      RECT 13.040 3.440 13.210 4.790 ;
      RECT 13.040 3.440 13.945 4.790 ;
      RECT 13.715 0.185 13.885 9.735 ;
    LAYER met1 ;
      RECT 0.125 9.535 13.945 9.765 ;
      RECT 0.155 0.185 0.385 9.735 ;
      RECT 1.975 3.970 2.235 8.165 ;
      RECT 2.520 2.915 4.010 3.175 ;
      RECT 2.555 3.610 2.815 8.165 ;
      RECT 3.135 0.685 3.395 3.175 ;
      RECT 3.135 3.610 3.395 8.165 ;
      RECT 3.715 3.610 3.975 8.165 ;
      RECT 4.295 3.610 4.555 8.165 ;
      RECT 4.840 2.915 6.330 3.175 ;
      RECT 4.875 3.610 5.135 8.165 ;
      RECT 5.455 0.685 5.715 3.175 ;
      RECT 5.455 3.610 5.715 8.165 ;
      RECT 6.035 3.610 6.295 8.165 ;
      RECT 6.615 3.970 6.875 8.165 ;
      RECT 7.195 3.970 7.455 8.165 ;
      RECT 7.740 2.915 9.230 3.175 ;
      RECT 7.775 3.610 8.035 8.165 ;
      RECT 8.355 0.685 8.615 3.175 ;
      RECT 8.355 3.610 8.615 8.165 ;
      RECT 8.935 3.610 9.195 8.165 ;
      RECT 9.515 3.610 9.775 8.165 ;
      RECT 10.060 2.915 11.550 3.175 ;
      RECT 10.095 3.610 10.355 8.165 ;
      RECT 10.675 0.685 10.935 3.175 ;
      RECT 10.675 3.610 10.935 8.165 ;
      RECT 11.255 3.610 11.515 8.165 ;
      RECT 11.835 3.970 12.095 8.165 ;
      RECT 13.685 0.185 13.915 9.735 ;
    LAYER met2 ;
      RECT 0.685 5.135 13.385 5.935 ;
      RECT 0.685 6.235 13.385 7.035 ;
      RECT 0.685 7.335 13.385 8.135 ;
      RECT 3.135 0.715 10.935 1.515 ;
      RECT 3.135 1.815 10.935 2.615 ;
      RECT 4.025 8.135 4.825 8.435 ;
      RECT 4.025 8.435 10.045 9.235 ;
      RECT 6.635 0.715 7.435 1.515 ;
      RECT 6.635 1.815 7.435 2.615 ;
      RECT 6.635 5.135 7.435 5.935 ;
      RECT 6.635 6.235 7.435 7.035 ;
      RECT 6.635 8.435 7.435 9.235 ;
      RECT 9.245 8.135 10.045 8.435 ;
  END
END diff_pair_n_w1p5_l0p3_f8_rows1_d2_m3

END LIBRARY
