VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_n_w0p42_l0p15_f4_rows1_d1_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 6.190 BY 5.630 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.845 3.135 3.345 3.635 ;
    END
  END da
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.845 3.775 3.345 4.275 ;
    END
  END s
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.845 4.415 3.345 4.915 ;
    END
  END db
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.845 1.355 3.345 1.855 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.845 0.715 3.345 1.215 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.155 6.065 0.385 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.185 6.065 0.355 ;
      RECT 0.125 1.500 1.325 1.670 ;
      RECT 0.125 5.275 6.065 5.445 ;
      RECT 0.185 0.185 0.355 5.445 ;
      RECT 0.860 2.490 1.030 2.820 ;
      RECT 1.290 2.490 1.460 2.820 ;
      RECT 1.640 2.040 1.970 2.210 ;
      RECT 1.720 2.490 1.890 2.820 ;
      RECT 2.150 2.490 2.320 2.820 ;
      RECT 2.500 2.040 2.830 2.210 ;
      RECT 2.580 2.490 2.750 2.820 ;
      RECT 3.010 2.490 3.180 2.820 ;
      RECT 3.360 2.040 3.690 2.210 ;
      RECT 3.440 2.490 3.610 2.820 ;
      RECT 3.870 2.490 4.040 2.820 ;
      RECT 4.220 2.040 4.550 2.210 ;
      RECT 4.300 2.490 4.470 2.820 ;
      RECT 4.730 2.490 4.900 2.820 ;
      RECT 4.865 1.500 6.065 1.670 ;
      RECT 5.160 2.490 5.330 2.820 ;
      RECT 5.835 0.185 6.005 5.445 ;
    LAYER met1 ;
      RECT 0.125 5.245 6.065 5.475 ;
      RECT 0.155 0.185 0.385 5.445 ;
      RECT 0.815 2.510 1.075 4.945 ;
      RECT 1.245 2.510 1.505 4.945 ;
      RECT 1.640 1.995 1.970 2.255 ;
      RECT 1.675 0.685 1.935 2.255 ;
      RECT 1.675 2.510 1.935 4.945 ;
      RECT 2.105 2.510 2.365 4.945 ;
      RECT 2.500 1.995 2.830 2.255 ;
      RECT 2.535 0.685 2.795 2.255 ;
      RECT 2.535 2.510 2.795 4.945 ;
      RECT 2.965 2.510 3.225 4.945 ;
      RECT 3.360 1.995 3.690 2.255 ;
      RECT 3.395 0.685 3.655 2.255 ;
      RECT 3.395 2.510 3.655 4.945 ;
      RECT 3.825 2.510 4.085 4.945 ;
      RECT 4.220 1.995 4.550 2.255 ;
      RECT 4.255 0.685 4.515 2.255 ;
      RECT 4.255 2.510 4.515 4.945 ;
      RECT 4.685 2.510 4.945 4.945 ;
      RECT 5.115 2.510 5.375 4.945 ;
      RECT 5.805 0.185 6.035 5.445 ;
    LAYER met2 ;
      RECT 0.685 3.135 5.505 3.635 ;
      RECT 0.685 3.775 5.505 4.275 ;
      RECT 0.685 4.415 5.505 4.915 ;
      RECT 1.675 0.715 4.515 1.215 ;
      RECT 1.675 1.355 4.515 1.855 ;
  END
END diff_pair_n_w0p42_l0p15_f4_rows1_d1_m2

END LIBRARY
