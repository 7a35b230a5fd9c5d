VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO current_mirror_n_w1_l1_f2_r1_d1_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 17.225 BY 6.905 ;
  PIN ref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.120 3.620 8.620 4.120 ;
    END
  END ref
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.120 4.360 8.620 4.860 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.120 5.100 8.620 5.600 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 16.925 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 6.345 16.925 6.505 ;
      RECT 0.400 0.400 0.560 6.505 ;
      RECT 1.390 0.300 2.290 1.490 ;
      RECT 1.390 2.230 1.550 3.170 ;
      RECT 1.390 2.230 1.550 6.605 ;
      RECT 2.745 2.400 2.955 5.645 ;
      RECT 4.100 1.785 15.965 1.995 ;
      RECT 4.100 1.810 12.640 1.970 ;
      RECT 4.125 2.230 4.335 4.905 ;
      RECT 5.505 2.230 5.715 5.645 ;
      RECT 6.885 2.230 7.095 4.165 ;
      RECT 8.265 2.230 8.475 5.645 ;
      RECT 9.645 2.230 9.855 4.165 ;
      RECT 11.025 2.230 11.235 5.645 ;
      RECT 12.405 2.230 12.615 4.905 ;
      RECT 13.785 2.400 13.995 5.645 ;
      RECT 14.450 0.300 15.350 1.490 ;
      RECT 15.190 2.230 15.350 3.170 ;
      RECT 15.190 2.230 15.350 6.605 ;
      RECT 16.665 0.400 16.825 6.505 ;
    LAYER Metal2 ;
      RECT 1.260 3.620 15.920 4.120 ;
      RECT 1.260 4.360 15.480 4.860 ;
      RECT 1.260 5.100 15.480 5.600 ;
      RECT 15.720 1.740 15.920 4.120 ;
  END
END current_mirror_n_w1_l1_f2_r1_d1_m2

END LIBRARY
