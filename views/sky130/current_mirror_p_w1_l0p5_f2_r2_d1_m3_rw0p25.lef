VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO current_mirror_p_w1_l0p5_f2_r2_d1_m3_rw0p25
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 13.270 BY 6.745 ;
  PIN ref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.020 3.015 6.820 3.815 ;
    END
  END ref
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.020 4.115 6.820 4.915 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.020 5.215 6.820 6.015 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.190 13.090 0.420 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.220 13.090 0.390 ;
      RECT 0.180 0.800 1.515 0.970 ;
      RECT 0.180 1.740 1.045 2.750 ;
      RECT 0.180 6.355 13.090 6.525 ;
      RECT 0.220 0.220 0.390 6.525 ;
      RECT 0.875 1.740 1.045 2.750 ;
      RECT 1.655 1.910 1.825 2.580 ;
      RECT 2.355 1.340 10.485 1.510 ;
      RECT 2.435 1.740 2.605 2.750 ;
      RECT 3.215 1.740 3.385 2.750 ;
      RECT 3.995 1.740 4.165 2.750 ;
      RECT 4.775 1.740 4.945 2.750 ;
      RECT 5.555 1.740 5.725 2.750 ;
      RECT 6.335 1.740 6.505 2.750 ;
      RECT 7.115 1.740 7.285 2.750 ;
      RECT 7.895 1.740 8.065 2.750 ;
      RECT 8.675 1.740 8.845 2.750 ;
      RECT 9.455 1.740 9.625 2.750 ;
      RECT 10.235 1.740 10.405 2.750 ;
      RECT 11.015 1.910 11.185 2.580 ;
      RECT 11.325 0.800 13.090 0.970 ;
      RECT 11.795 1.740 11.965 2.750 ;
      RECT 11.795 1.740 13.090 2.750 ;
      RECT 12.880 0.220 13.050 6.525 ;
    LAYER met1 ;
      RECT 0.180 6.325 13.090 6.555 ;
      RECT 0.190 0.220 0.420 6.525 ;
      RECT 1.610 2.100 1.870 6.045 ;
      RECT 2.355 1.295 12.570 1.555 ;
      RECT 2.390 1.920 2.650 4.945 ;
      RECT 3.170 1.920 3.430 6.045 ;
      RECT 3.950 1.920 4.210 4.945 ;
      RECT 4.730 1.920 4.990 6.045 ;
      RECT 5.510 1.920 5.770 3.845 ;
      RECT 6.290 1.920 6.550 6.045 ;
      RECT 7.070 1.920 7.330 3.845 ;
      RECT 7.850 1.920 8.110 6.045 ;
      RECT 8.630 1.920 8.890 4.945 ;
      RECT 9.410 1.920 9.670 6.045 ;
      RECT 10.190 1.920 10.450 4.945 ;
      RECT 10.970 2.100 11.230 6.045 ;
      RECT 12.850 0.220 13.080 6.525 ;
    LAYER met2 ;
      RECT 0.700 3.015 12.540 3.815 ;
      RECT 0.700 4.115 12.140 4.915 ;
      RECT 0.700 5.215 12.140 6.015 ;
      RECT 6.020 3.015 6.820 3.815 ;
      RECT 6.020 4.115 6.820 4.915 ;
      RECT 6.020 5.215 6.820 6.015 ;
      RECT 12.280 1.265 12.540 3.815 ;
  END
END current_mirror_p_w1_l0p5_f2_r2_d1_m3_rw0p25

END LIBRARY
