VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO current_mirror_p_w2_l0p5_f2_r4_d2_m4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 24.425 BY 9.885 ;
  PIN ref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 11.370 4.560 12.570 5.760 ;
    END
  END ref
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 11.370 6.000 12.570 7.200 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 11.370 7.440 12.570 8.640 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.340 24.185 0.500 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.240 9.385 24.185 9.545 ;
      RECT 0.340 0.340 0.500 9.545 ;
      RECT 1.330 0.240 2.860 1.430 ;
      RECT 1.330 2.160 1.490 4.120 ;
      RECT 1.330 2.160 1.490 9.645 ;
      RECT 2.210 2.160 2.370 4.120 ;
      RECT 2.210 2.160 2.370 9.645 ;
      RECT 3.065 2.670 3.275 8.685 ;
      RECT 3.920 1.725 23.225 1.935 ;
      RECT 3.920 1.750 20.020 1.910 ;
      RECT 3.945 2.160 4.155 7.245 ;
      RECT 4.825 2.160 5.035 8.685 ;
      RECT 5.705 2.160 5.915 7.245 ;
      RECT 6.585 2.160 6.795 8.685 ;
      RECT 7.465 2.160 7.675 7.245 ;
      RECT 8.345 2.160 8.555 8.685 ;
      RECT 9.225 2.160 9.435 7.245 ;
      RECT 10.105 2.160 10.315 8.685 ;
      RECT 10.985 2.160 11.195 5.805 ;
      RECT 11.865 2.160 12.075 8.685 ;
      RECT 12.745 2.160 12.955 5.805 ;
      RECT 13.625 2.160 13.835 8.685 ;
      RECT 14.505 2.160 14.715 7.245 ;
      RECT 15.385 2.160 15.595 8.685 ;
      RECT 16.265 2.160 16.475 7.245 ;
      RECT 17.145 2.160 17.355 8.685 ;
      RECT 18.025 2.160 18.235 7.245 ;
      RECT 18.905 2.160 19.115 8.685 ;
      RECT 19.785 2.160 19.995 7.245 ;
      RECT 20.665 2.670 20.875 8.685 ;
      RECT 21.080 0.240 22.610 1.430 ;
      RECT 21.570 2.160 21.730 4.120 ;
      RECT 21.570 2.160 21.730 9.645 ;
      RECT 22.450 2.160 22.610 4.120 ;
      RECT 22.450 2.160 22.610 9.645 ;
      RECT 23.925 0.340 24.085 9.545 ;
    LAYER Metal2 ;
      RECT 1.200 4.560 23.180 5.760 ;
      RECT 1.200 6.000 22.740 7.200 ;
      RECT 1.200 7.440 22.740 8.640 ;
      RECT 11.370 4.560 12.570 5.760 ;
      RECT 11.370 6.000 12.570 7.200 ;
      RECT 11.370 7.440 12.570 8.640 ;
      RECT 22.980 1.680 23.180 5.760 ;
    LAYER Metal3 ;
      RECT 11.370 4.560 12.570 5.760 ;
      RECT 11.370 6.000 12.570 7.200 ;
      RECT 11.370 7.440 12.570 8.640 ;
  END
END current_mirror_p_w2_l0p5_f2_r4_d2_m4

END LIBRARY
