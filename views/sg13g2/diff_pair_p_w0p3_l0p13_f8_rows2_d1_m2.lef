VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_p_w0p3_l0p13_f8_rows2_d1_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 7.920 BY 12.660 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.970 3.860 3.470 4.360 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.450 8.300 4.950 8.800 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.710 6.080 4.210 6.580 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.710 1.985 4.210 2.485 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.710 10.175 4.210 10.675 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.340 7.680 0.500 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.240 12.160 7.680 12.320 ;
      RECT 0.340 0.340 0.500 12.320 ;
      RECT 1.330 0.240 1.490 3.420 ;
      RECT 1.330 0.240 1.795 2.430 ;
      RECT 1.330 3.160 1.490 3.420 ;
      RECT 1.330 9.240 1.490 9.500 ;
      RECT 1.330 9.240 1.490 12.420 ;
      RECT 1.330 10.230 1.795 12.420 ;
      RECT 1.815 3.160 2.025 5.885 ;
      RECT 1.815 6.775 2.025 9.500 ;
      RECT 2.210 2.725 2.650 2.935 ;
      RECT 2.210 2.750 2.650 2.910 ;
      RECT 2.210 9.725 2.650 9.935 ;
      RECT 2.210 9.750 2.650 9.910 ;
      RECT 2.325 1.200 2.535 2.935 ;
      RECT 2.325 3.160 2.535 5.885 ;
      RECT 2.325 6.775 2.535 9.500 ;
      RECT 2.325 9.725 2.535 11.460 ;
      RECT 2.835 3.160 3.045 5.885 ;
      RECT 2.835 6.775 3.045 9.500 ;
      RECT 3.230 2.725 3.670 2.935 ;
      RECT 3.230 2.750 3.670 2.910 ;
      RECT 3.230 9.725 3.670 9.935 ;
      RECT 3.230 9.750 3.670 9.910 ;
      RECT 3.345 1.200 3.555 2.935 ;
      RECT 3.345 3.160 3.555 5.885 ;
      RECT 3.345 6.775 3.555 9.500 ;
      RECT 3.345 9.725 3.555 11.460 ;
      RECT 3.855 3.160 4.065 5.885 ;
      RECT 3.855 6.775 4.065 9.500 ;
      RECT 4.250 2.725 4.690 2.935 ;
      RECT 4.250 2.750 4.690 2.910 ;
      RECT 4.250 9.725 4.690 9.935 ;
      RECT 4.250 9.750 4.690 9.910 ;
      RECT 4.365 1.200 4.575 2.935 ;
      RECT 4.365 3.160 4.575 5.885 ;
      RECT 4.365 6.775 4.575 9.500 ;
      RECT 4.365 9.725 4.575 11.460 ;
      RECT 4.875 3.160 5.085 5.885 ;
      RECT 4.875 6.775 5.085 9.500 ;
      RECT 5.270 2.725 5.710 2.935 ;
      RECT 5.270 2.750 5.710 2.910 ;
      RECT 5.270 9.725 5.710 9.935 ;
      RECT 5.270 9.750 5.710 9.910 ;
      RECT 5.385 1.200 5.595 2.935 ;
      RECT 5.385 3.160 5.595 5.885 ;
      RECT 5.385 6.775 5.595 9.500 ;
      RECT 5.385 9.725 5.595 11.460 ;
      RECT 5.895 3.160 6.105 5.885 ;
      RECT 5.895 6.775 6.105 9.500 ;
      RECT 6.125 0.240 6.590 2.430 ;
      RECT 6.125 10.230 6.590 12.420 ;
      RECT 6.430 0.240 6.590 3.420 ;
      RECT 6.430 3.160 6.590 3.420 ;
      RECT 6.430 9.240 6.590 9.500 ;
      RECT 6.430 9.240 6.590 12.420 ;
      RECT 7.420 0.340 7.580 12.320 ;
    LAYER Metal2 ;
      RECT 1.200 3.860 6.720 4.360 ;
      RECT 1.200 4.600 6.720 5.100 ;
      RECT 1.200 5.340 6.720 5.840 ;
      RECT 1.200 6.820 6.720 7.320 ;
      RECT 1.200 7.560 6.720 8.060 ;
      RECT 1.200 8.300 6.720 8.800 ;
      RECT 1.585 1.245 6.335 1.745 ;
      RECT 1.585 1.985 6.335 2.485 ;
      RECT 1.585 10.175 6.335 10.675 ;
      RECT 1.585 10.915 6.335 11.415 ;
    LAYER Metal3 ;
      RECT 1.585 1.985 2.085 11.415 ;
      RECT 2.970 3.860 3.470 7.320 ;
      RECT 3.710 4.600 4.210 8.060 ;
      RECT 4.450 5.340 4.950 8.800 ;
      RECT 5.835 1.245 6.335 10.675 ;
  END
END diff_pair_p_w0p3_l0p13_f8_rows2_d1_m2

END LIBRARY
