VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_p_w1_l0p3_f4_rows2_d1_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 7.360 BY 17.360 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.240 5.160 3.040 5.960 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.320 11.400 5.120 12.200 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.280 8.280 4.080 9.080 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.280 2.285 4.080 3.085 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.280 14.275 4.080 15.075 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.340 7.120 0.500 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.240 16.860 7.120 17.020 ;
      RECT 0.340 0.340 0.500 17.020 ;
      RECT 1.560 0.240 1.720 4.710 ;
      RECT 1.560 0.240 2.110 3.030 ;
      RECT 1.560 3.770 1.720 4.710 ;
      RECT 1.560 12.650 1.720 13.590 ;
      RECT 1.560 12.650 1.720 17.120 ;
      RECT 1.560 14.330 2.110 17.120 ;
      RECT 2.215 3.940 2.425 8.085 ;
      RECT 2.215 9.275 2.425 13.420 ;
      RECT 2.440 3.325 2.880 3.535 ;
      RECT 2.440 3.350 2.880 3.510 ;
      RECT 2.440 13.825 2.880 14.035 ;
      RECT 2.440 13.850 2.880 14.010 ;
      RECT 2.555 1.200 2.765 3.535 ;
      RECT 2.555 13.825 2.765 16.160 ;
      RECT 2.895 3.770 3.105 8.085 ;
      RECT 2.895 9.275 3.105 13.590 ;
      RECT 3.120 3.325 3.560 3.535 ;
      RECT 3.120 3.350 3.560 3.510 ;
      RECT 3.120 13.825 3.560 14.035 ;
      RECT 3.120 13.850 3.560 14.010 ;
      RECT 3.235 1.200 3.445 3.535 ;
      RECT 3.235 13.825 3.445 16.160 ;
      RECT 3.575 3.770 3.785 8.085 ;
      RECT 3.575 9.275 3.785 13.590 ;
      RECT 3.800 3.325 4.240 3.535 ;
      RECT 3.800 3.350 4.240 3.510 ;
      RECT 3.800 13.825 4.240 14.035 ;
      RECT 3.800 13.850 4.240 14.010 ;
      RECT 3.915 1.200 4.125 3.535 ;
      RECT 3.915 13.825 4.125 16.160 ;
      RECT 4.255 3.770 4.465 8.085 ;
      RECT 4.255 9.275 4.465 13.590 ;
      RECT 4.480 3.325 4.920 3.535 ;
      RECT 4.480 3.350 4.920 3.510 ;
      RECT 4.480 13.825 4.920 14.035 ;
      RECT 4.480 13.850 4.920 14.010 ;
      RECT 4.595 1.200 4.805 3.535 ;
      RECT 4.595 13.825 4.805 16.160 ;
      RECT 4.935 3.940 5.145 8.085 ;
      RECT 4.935 9.275 5.145 13.420 ;
      RECT 5.250 0.240 5.800 3.030 ;
      RECT 5.250 14.330 5.800 17.120 ;
      RECT 5.640 0.240 5.800 4.710 ;
      RECT 5.640 3.770 5.800 4.710 ;
      RECT 5.640 12.650 5.800 13.590 ;
      RECT 5.640 12.650 5.800 17.120 ;
      RECT 6.860 0.340 7.020 17.020 ;
    LAYER Metal2 ;
      RECT 1.200 1.245 6.160 2.045 ;
      RECT 1.200 2.285 6.160 3.085 ;
      RECT 1.200 14.275 6.160 15.075 ;
      RECT 1.200 15.315 6.160 16.115 ;
      RECT 1.430 5.160 5.930 5.960 ;
      RECT 1.430 6.200 5.930 7.000 ;
      RECT 1.430 7.240 5.930 8.040 ;
      RECT 1.430 9.320 5.930 10.120 ;
      RECT 1.430 10.360 5.930 11.160 ;
      RECT 1.430 11.400 5.930 12.200 ;
      RECT 3.280 2.285 4.080 3.085 ;
      RECT 3.280 14.275 4.080 15.075 ;
    LAYER Metal3 ;
      RECT 1.200 2.285 2.000 16.115 ;
      RECT 2.240 5.160 3.040 10.120 ;
      RECT 3.280 6.200 4.080 11.160 ;
      RECT 4.320 7.240 5.120 12.200 ;
      RECT 5.360 1.245 6.160 15.075 ;
  END
END diff_pair_p_w1_l0p3_f4_rows2_d1_m3

END LIBRARY
