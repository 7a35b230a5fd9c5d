VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_p_w4_l1_f16_rows2_d2_m4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 27.600 BY 27.180 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 11.700 8.490 12.900 9.690 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 14.700 17.490 15.900 18.690 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 13.200 12.990 14.400 14.190 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 13.200 2.270 14.400 3.470 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 13.200 23.710 14.400 24.910 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.210 27.420 0.440 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.240 27.420 0.410 ;
      RECT 0.180 3.275 3.085 3.445 ;
      RECT 0.180 4.185 1.085 8.255 ;
      RECT 0.180 4.185 2.365 8.255 ;
      RECT 0.180 18.925 1.085 22.995 ;
      RECT 0.180 18.925 2.365 22.995 ;
      RECT 0.180 23.735 3.085 23.905 ;
      RECT 0.180 26.770 27.420 26.940 ;
      RECT 0.240 0.240 0.410 26.940 ;
      RECT 0.915 4.185 1.085 8.255 ;
      RECT 0.915 18.925 1.085 22.995 ;
      RECT 2.195 4.185 2.365 8.255 ;
      RECT 2.195 18.925 2.365 22.995 ;
      RECT 3.475 5.205 3.645 7.235 ;
      RECT 3.475 19.945 3.645 21.975 ;
      RECT 4.675 3.815 7.565 3.985 ;
      RECT 4.675 23.195 7.565 23.365 ;
      RECT 4.755 4.185 4.925 8.255 ;
      RECT 4.755 18.925 4.925 22.995 ;
      RECT 6.035 4.185 6.205 8.255 ;
      RECT 6.035 18.925 6.205 22.995 ;
      RECT 7.315 4.185 7.485 8.255 ;
      RECT 7.315 18.925 7.485 22.995 ;
      RECT 8.595 4.185 8.765 8.255 ;
      RECT 8.595 18.925 8.765 22.995 ;
      RECT 9.795 3.815 12.685 3.985 ;
      RECT 9.795 23.195 12.685 23.365 ;
      RECT 9.875 4.185 10.045 8.255 ;
      RECT 9.875 18.925 10.045 22.995 ;
      RECT 11.155 4.185 11.325 8.255 ;
      RECT 11.155 18.925 11.325 22.995 ;
      RECT 12.435 4.185 12.605 8.255 ;
      RECT 12.435 18.925 12.605 22.995 ;
      RECT 13.715 4.185 13.885 8.255 ;
      RECT 13.715 18.925 13.885 22.995 ;
      RECT 14.915 3.815 17.805 3.985 ;
      RECT 14.915 23.195 17.805 23.365 ;
      RECT 14.995 4.185 15.165 8.255 ;
      RECT 14.995 18.925 15.165 22.995 ;
      RECT 16.275 4.185 16.445 8.255 ;
      RECT 16.275 18.925 16.445 22.995 ;
      RECT 17.555 4.185 17.725 8.255 ;
      RECT 17.555 18.925 17.725 22.995 ;
      RECT 18.835 4.185 19.005 8.255 ;
      RECT 18.835 18.925 19.005 22.995 ;
      RECT 20.035 3.815 22.925 3.985 ;
      RECT 20.035 23.195 22.925 23.365 ;
      RECT 20.115 4.185 20.285 8.255 ;
      RECT 20.115 18.925 20.285 22.995 ;
      RECT 21.395 4.185 21.565 8.255 ;
      RECT 21.395 18.925 21.565 22.995 ;
      RECT 22.675 4.185 22.845 8.255 ;
      RECT 22.675 18.925 22.845 22.995 ;
      RECT 23.955 5.205 24.125 7.235 ;
      RECT 23.955 19.945 24.125 21.975 ;
      RECT 24.515 3.275 27.420 3.445 ;
      RECT 24.515 23.735 27.420 23.905 ;
      RECT 25.235 4.185 25.405 8.255 ;
      RECT 25.235 4.185 27.420 8.255 ;
      RECT 25.235 18.925 25.405 22.995 ;
      RECT 25.235 18.925 27.420 22.995 ;
      RECT 26.515 4.185 26.685 8.255 ;
      RECT 26.515 4.185 27.420 8.255 ;
      RECT 26.515 18.925 26.685 22.995 ;
      RECT 26.515 18.925 27.420 22.995 ;
      RECT 27.190 0.240 27.360 26.940 ;
    LAYER met1 ;
      RECT 0.180 26.740 27.420 26.970 ;
      RECT 0.210 0.240 0.440 26.940 ;
      RECT 3.430 5.355 3.690 12.720 ;
      RECT 3.430 14.460 3.690 21.825 ;
      RECT 4.675 3.770 7.565 4.030 ;
      RECT 4.675 23.150 7.565 23.410 ;
      RECT 4.710 4.275 4.970 12.720 ;
      RECT 4.710 14.460 4.970 22.905 ;
      RECT 5.990 0.740 6.250 4.030 ;
      RECT 5.990 4.275 6.250 12.720 ;
      RECT 5.990 14.460 6.250 22.905 ;
      RECT 5.990 23.150 6.250 26.440 ;
      RECT 7.270 4.275 7.530 12.720 ;
      RECT 7.270 14.460 7.530 22.905 ;
      RECT 8.550 4.275 8.810 12.720 ;
      RECT 8.550 14.460 8.810 22.905 ;
      RECT 9.795 3.770 12.685 4.030 ;
      RECT 9.795 23.150 12.685 23.410 ;
      RECT 9.830 4.275 10.090 12.720 ;
      RECT 9.830 14.460 10.090 22.905 ;
      RECT 11.110 0.740 11.370 4.030 ;
      RECT 11.110 4.275 11.370 12.720 ;
      RECT 11.110 14.460 11.370 22.905 ;
      RECT 11.110 23.150 11.370 26.440 ;
      RECT 12.390 4.275 12.650 12.720 ;
      RECT 12.390 14.460 12.650 22.905 ;
      RECT 13.670 4.275 13.930 12.720 ;
      RECT 13.670 14.460 13.930 22.905 ;
      RECT 14.915 3.770 17.805 4.030 ;
      RECT 14.915 23.150 17.805 23.410 ;
      RECT 14.950 4.275 15.210 12.720 ;
      RECT 14.950 14.460 15.210 22.905 ;
      RECT 16.230 0.740 16.490 4.030 ;
      RECT 16.230 4.275 16.490 12.720 ;
      RECT 16.230 14.460 16.490 22.905 ;
      RECT 16.230 23.150 16.490 26.440 ;
      RECT 17.510 4.275 17.770 12.720 ;
      RECT 17.510 14.460 17.770 22.905 ;
      RECT 18.790 4.275 19.050 12.720 ;
      RECT 18.790 14.460 19.050 22.905 ;
      RECT 20.035 3.770 22.925 4.030 ;
      RECT 20.035 23.150 22.925 23.410 ;
      RECT 20.070 4.275 20.330 12.720 ;
      RECT 20.070 14.460 20.330 22.905 ;
      RECT 21.350 0.740 21.610 4.030 ;
      RECT 21.350 4.275 21.610 12.720 ;
      RECT 21.350 14.460 21.610 22.905 ;
      RECT 21.350 23.150 21.610 26.440 ;
      RECT 22.630 4.275 22.890 12.720 ;
      RECT 22.630 14.460 22.890 22.905 ;
      RECT 23.910 5.355 24.170 12.720 ;
      RECT 23.910 14.460 24.170 21.825 ;
      RECT 27.160 0.240 27.390 26.940 ;
    LAYER met2 ;
      RECT 0.740 8.490 26.860 9.690 ;
      RECT 0.740 9.990 26.860 11.190 ;
      RECT 0.740 11.490 26.860 12.690 ;
      RECT 0.740 14.490 26.860 15.690 ;
      RECT 0.740 15.990 26.860 17.190 ;
      RECT 0.740 17.490 26.860 18.690 ;
      RECT 4.490 0.770 23.110 1.970 ;
      RECT 4.490 2.270 23.110 3.470 ;
      RECT 4.490 23.710 23.110 24.910 ;
      RECT 4.490 25.210 23.110 26.410 ;
      RECT 13.200 2.270 14.400 3.470 ;
      RECT 13.200 23.710 14.400 24.910 ;
    LAYER met3 ;
      RECT 4.490 2.270 5.690 26.410 ;
      RECT 11.700 8.490 12.900 9.690 ;
      RECT 11.700 8.490 12.900 15.690 ;
      RECT 13.200 2.270 14.400 3.470 ;
      RECT 13.200 9.990 14.400 17.190 ;
      RECT 13.200 12.990 14.400 14.190 ;
      RECT 13.200 23.710 14.400 24.910 ;
      RECT 14.700 11.490 15.900 18.690 ;
      RECT 14.700 17.490 15.900 18.690 ;
      RECT 21.910 0.770 23.110 24.910 ;
  END
END diff_pair_p_w4_l1_f16_rows2_d2_m4

END LIBRARY
