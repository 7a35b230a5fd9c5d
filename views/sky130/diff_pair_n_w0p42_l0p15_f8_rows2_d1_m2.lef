VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_n_w0p42_l0p15_f8_rows2_d1_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 6.190 BY 10.610 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.045 3.135 2.545 3.635 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.645 6.975 4.145 7.475 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.845 5.055 3.345 5.555 ;
    END
  END s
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
        RECT 2.845 8.755 3.345 9.255 ;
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
      RECT 0.125 2.490 1.030 2.820 ;
      RECT 0.125 7.790 1.030 8.120 ;
      RECT 0.125 8.940 1.325 9.110 ;
      RECT 0.125 10.255 6.065 10.425 ;
      RECT 0.185 0.185 0.355 10.425 ;
      RECT 0.860 2.490 1.030 2.820 ;
      RECT 0.860 7.790 1.030 8.120 ;
      RECT 1.290 2.490 1.460 2.820 ;
      RECT 1.290 7.790 1.460 8.120 ;
      RECT 1.640 2.040 1.970 2.210 ;
      RECT 1.640 8.400 1.970 8.570 ;
      RECT 1.720 2.490 1.890 2.820 ;
      RECT 1.720 7.790 1.890 8.120 ;
      RECT 2.150 2.490 2.320 2.820 ;
      RECT 2.150 7.790 2.320 8.120 ;
      RECT 2.500 2.040 2.830 2.210 ;
      RECT 2.500 8.400 2.830 8.570 ;
      RECT 2.580 2.490 2.750 2.820 ;
      RECT 2.580 7.790 2.750 8.120 ;
      RECT 3.010 2.490 3.180 2.820 ;
      RECT 3.010 7.790 3.180 8.120 ;
      RECT 3.360 2.040 3.690 2.210 ;
      RECT 3.360 8.400 3.690 8.570 ;
      RECT 3.440 2.490 3.610 2.820 ;
      RECT 3.440 7.790 3.610 8.120 ;
      RECT 3.870 2.490 4.040 2.820 ;
      RECT 3.870 7.790 4.040 8.120 ;
      RECT 4.220 2.040 4.550 2.210 ;
      RECT 4.220 8.400 4.550 8.570 ;
      RECT 4.300 2.490 4.470 2.820 ;
      RECT 4.300 7.790 4.470 8.120 ;
      RECT 4.730 2.490 4.900 2.820 ;
      RECT 4.730 7.790 4.900 8.120 ;
      RECT 4.865 1.500 6.065 1.670 ;
      RECT 4.865 8.940 6.065 9.110 ;
      RECT 5.160 2.490 5.330 2.820 ;
      RECT 5.160 2.490 6.065 2.820 ;
      RECT 5.160 7.790 5.330 8.120 ;
      RECT 5.160 7.790 6.065 8.120 ;
      RECT 5.835 0.185 6.005 10.425 ;
    LAYER met1 ;
      RECT 0.125 10.225 6.065 10.455 ;
      RECT 0.155 0.185 0.385 10.425 ;
      RECT 1.245 2.510 1.505 4.945 ;
      RECT 1.245 5.665 1.505 8.100 ;
      RECT 1.640 1.995 1.970 2.255 ;
      RECT 1.640 8.355 1.970 8.615 ;
      RECT 1.675 0.685 1.935 2.255 ;
      RECT 1.675 2.510 1.935 4.945 ;
      RECT 1.675 5.665 1.935 8.100 ;
      RECT 1.675 8.355 1.935 9.925 ;
      RECT 2.105 2.510 2.365 4.945 ;
      RECT 2.105 5.665 2.365 8.100 ;
      RECT 2.500 1.995 2.830 2.255 ;
      RECT 2.500 8.355 2.830 8.615 ;
      RECT 2.535 0.685 2.795 2.255 ;
      RECT 2.535 2.510 2.795 4.945 ;
      RECT 2.535 5.665 2.795 8.100 ;
      RECT 2.535 8.355 2.795 9.925 ;
      RECT 2.965 2.510 3.225 4.945 ;
      RECT 2.965 5.665 3.225 8.100 ;
      RECT 3.360 1.995 3.690 2.255 ;
      RECT 3.360 8.355 3.690 8.615 ;
      RECT 3.395 0.685 3.655 2.255 ;
      RECT 3.395 2.510 3.655 4.945 ;
      RECT 3.395 5.665 3.655 8.100 ;
      RECT 3.395 8.355 3.655 9.925 ;
      RECT 3.825 2.510 4.085 4.945 ;
      RECT 3.825 5.665 4.085 8.100 ;
      RECT 4.220 1.995 4.550 2.255 ;
      RECT 4.220 8.355 4.550 8.615 ;
      RECT 4.255 0.685 4.515 2.255 ;
      RECT 4.255 2.510 4.515 4.945 ;
      RECT 4.255 5.665 4.515 8.100 ;
      RECT 4.255 8.355 4.515 9.925 ;
      RECT 4.685 2.510 4.945 4.945 ;
      RECT 4.685 5.665 4.945 8.100 ;
      RECT 5.805 0.185 6.035 10.425 ;
    LAYER met2 ;
      RECT 0.685 3.135 5.505 3.635 ;
      RECT 0.685 3.775 5.505 4.275 ;
      RECT 0.685 4.415 5.505 4.915 ;
      RECT 0.685 5.695 5.505 6.195 ;
      RECT 0.685 6.335 5.505 6.835 ;
      RECT 0.685 6.975 5.505 7.475 ;
      RECT 0.875 0.715 5.315 1.215 ;
      RECT 0.875 1.355 5.315 1.855 ;
      RECT 0.875 8.755 5.315 9.255 ;
      RECT 0.875 9.395 5.315 9.895 ;
    LAYER met3 ;
      RECT 0.875 1.355 1.375 9.895 ;
      RECT 2.045 3.135 2.545 6.195 ;
      RECT 2.845 3.775 3.345 6.835 ;
      RECT 3.645 4.415 4.145 7.475 ;
      RECT 4.815 0.715 5.315 9.255 ;
  END
END diff_pair_n_w0p42_l0p15_f8_rows2_d1_m2

END LIBRARY
