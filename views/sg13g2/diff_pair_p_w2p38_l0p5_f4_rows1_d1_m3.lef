VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_p_w2p38_l0p5_f4_rows1_d1_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 12.500 BY 11.660 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.850 6.540 6.650 7.340 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.850 7.580 6.650 8.380 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.850 9.660 6.650 10.460 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.850 2.285 6.650 3.085 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.850 1.245 6.650 2.045 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.340 12.260 0.500 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.240 11.160 12.260 11.320 ;
      RECT 0.340 0.340 0.500 11.320 ;
      RECT 1.330 0.240 1.490 6.080 ;
      RECT 1.330 0.240 1.980 3.030 ;
      RECT 1.330 3.780 1.490 6.080 ;
      RECT 2.185 4.460 2.395 9.465 ;
      RECT 2.950 3.325 3.390 3.535 ;
      RECT 2.950 3.350 3.390 3.510 ;
      RECT 3.065 1.200 3.275 3.535 ;
      RECT 3.065 3.950 3.275 9.465 ;
      RECT 3.945 3.950 4.155 9.465 ;
      RECT 4.710 3.325 5.150 3.535 ;
      RECT 4.710 3.350 5.150 3.510 ;
      RECT 4.825 1.200 5.035 3.535 ;
      RECT 4.825 3.950 5.035 9.465 ;
      RECT 5.705 4.460 5.915 9.465 ;
      RECT 6.030 3.350 6.470 3.510 ;
      RECT 6.170 0.240 6.330 3.510 ;
      RECT 6.585 4.460 6.795 9.465 ;
      RECT 7.350 3.325 7.790 3.535 ;
      RECT 7.350 3.350 7.790 3.510 ;
      RECT 7.465 1.200 7.675 3.535 ;
      RECT 7.465 3.950 7.675 9.465 ;
      RECT 8.345 3.950 8.555 9.465 ;
      RECT 9.110 3.325 9.550 3.535 ;
      RECT 9.110 3.350 9.550 3.510 ;
      RECT 9.225 1.200 9.435 3.535 ;
      RECT 9.225 3.950 9.435 9.465 ;
      RECT 10.105 4.460 10.315 9.465 ;
      RECT 10.520 0.240 11.170 3.030 ;
      RECT 11.010 0.240 11.170 6.080 ;
      RECT 11.010 3.780 11.170 6.080 ;
      RECT 12.000 0.340 12.160 11.320 ;
    LAYER Metal2 ;
      RECT 1.200 6.540 11.300 7.340 ;
      RECT 1.200 7.580 11.300 8.380 ;
      RECT 1.200 8.620 11.300 9.420 ;
      RECT 3.065 1.245 9.435 2.045 ;
      RECT 3.065 2.285 9.435 3.085 ;
      RECT 3.650 9.420 4.450 9.660 ;
      RECT 3.650 9.660 8.850 10.460 ;
      RECT 5.850 1.245 6.650 2.045 ;
      RECT 5.850 2.285 6.650 3.085 ;
      RECT 5.850 6.540 6.650 7.340 ;
      RECT 5.850 7.580 6.650 8.380 ;
      RECT 5.850 9.660 6.650 10.460 ;
      RECT 8.050 9.420 8.850 9.660 ;
  END
END diff_pair_p_w2p38_l0p5_f4_rows1_d1_m3

END LIBRARY
