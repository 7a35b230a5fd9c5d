VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO current_mirror_p_w1_l0p5_f2_r2_d1_m3_rw0p345
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 15.595 BY 7.655 ;
  PIN ref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.155 3.545 7.955 4.345 ;
    END
  END ref
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.155 4.585 7.955 5.385 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.155 5.625 7.955 6.425 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.330 15.355 0.490 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.240 7.160 15.355 7.320 ;
      RECT 0.330 0.330 0.490 7.320 ;
      RECT 1.315 0.240 1.965 1.415 ;
      RECT 1.315 2.155 1.475 3.095 ;
      RECT 1.315 2.155 1.475 7.415 ;
      RECT 2.170 2.325 2.380 6.470 ;
      RECT 3.025 1.710 14.410 1.920 ;
      RECT 3.025 1.735 12.085 1.895 ;
      RECT 3.050 2.155 3.260 5.430 ;
      RECT 3.930 2.155 4.140 6.470 ;
      RECT 4.810 2.155 5.020 5.430 ;
      RECT 5.690 2.155 5.900 6.470 ;
      RECT 6.570 2.155 6.780 4.390 ;
      RECT 7.450 2.155 7.660 6.470 ;
      RECT 8.330 2.155 8.540 4.390 ;
      RECT 9.210 2.155 9.420 6.470 ;
      RECT 10.090 2.155 10.300 5.430 ;
      RECT 10.970 2.155 11.180 6.470 ;
      RECT 11.850 2.155 12.060 5.430 ;
      RECT 12.730 2.325 12.940 6.470 ;
      RECT 13.145 0.240 13.795 1.415 ;
      RECT 13.635 2.155 13.795 3.095 ;
      RECT 13.635 2.155 13.795 7.415 ;
      RECT 15.100 0.330 15.260 7.320 ;
    LAYER Metal2 ;
      RECT 1.185 3.545 14.365 4.345 ;
      RECT 1.185 4.585 13.925 5.385 ;
      RECT 1.185 5.625 13.925 6.425 ;
      RECT 7.155 3.545 7.955 4.345 ;
      RECT 7.155 4.585 7.955 5.385 ;
      RECT 7.155 5.625 7.955 6.425 ;
      RECT 14.165 1.665 14.365 4.345 ;
  END
END current_mirror_p_w1_l0p5_f2_r2_d1_m3_rw0p345

END LIBRARY
