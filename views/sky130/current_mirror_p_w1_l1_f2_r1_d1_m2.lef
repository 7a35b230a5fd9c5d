VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO current_mirror_p_w1_l1_f2_r1_d1_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 15.230 BY 5.605 ;
  PIN ref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.150 3.055 7.650 3.555 ;
    END
  END ref
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.150 3.695 7.650 4.195 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.150 4.335 7.650 4.835 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.210 15.050 0.440 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.240 15.050 0.410 ;
      RECT 0.180 0.840 1.805 1.010 ;
      RECT 0.180 1.780 1.085 2.790 ;
      RECT 0.180 5.195 15.050 5.365 ;
      RECT 0.240 0.240 0.410 5.365 ;
      RECT 0.915 1.780 1.085 2.790 ;
      RECT 2.195 1.950 2.365 2.620 ;
      RECT 3.395 1.380 11.405 1.550 ;
      RECT 3.475 1.780 3.645 2.790 ;
      RECT 4.755 1.780 4.925 2.790 ;
      RECT 6.035 1.780 6.205 2.790 ;
      RECT 7.315 1.780 7.485 2.790 ;
      RECT 8.595 1.780 8.765 2.790 ;
      RECT 9.875 1.780 10.045 2.790 ;
      RECT 11.155 1.780 11.325 2.790 ;
      RECT 12.435 1.950 12.605 2.620 ;
      RECT 12.995 0.840 15.050 1.010 ;
      RECT 13.715 1.780 13.885 2.790 ;
      RECT 13.715 1.780 15.050 2.790 ;
      RECT 14.820 0.240 14.990 5.365 ;
    LAYER met1 ;
      RECT 0.180 5.165 15.050 5.395 ;
      RECT 0.210 0.240 0.440 5.365 ;
      RECT 2.150 2.140 2.410 4.865 ;
      RECT 3.395 1.335 14.490 1.595 ;
      RECT 3.430 1.960 3.690 4.225 ;
      RECT 4.710 1.960 4.970 4.865 ;
      RECT 5.990 1.960 6.250 3.585 ;
      RECT 7.270 1.960 7.530 4.865 ;
      RECT 8.550 1.960 8.810 3.585 ;
      RECT 9.830 1.960 10.090 4.865 ;
      RECT 11.110 1.960 11.370 4.225 ;
      RECT 12.390 2.140 12.650 4.865 ;
      RECT 14.790 0.240 15.020 5.365 ;
    LAYER met2 ;
      RECT 0.740 3.055 14.460 3.555 ;
      RECT 0.740 3.695 14.060 4.195 ;
      RECT 0.740 4.335 14.060 4.835 ;
      RECT 14.200 1.305 14.460 3.555 ;
  END
END current_mirror_p_w1_l1_f2_r1_d1_m2

END LIBRARY
