VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO current_mirror_p_w1_l1_f2_r2_d2_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 22.910 BY 6.825 ;
  PIN ref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.840 3.055 11.640 3.855 ;
    END
  END ref
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.840 4.155 11.640 4.955 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.840 5.255 11.640 6.055 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.210 22.730 0.440 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.240 22.730 0.410 ;
      RECT 0.180 0.840 3.085 1.010 ;
      RECT 0.180 1.780 1.085 2.790 ;
      RECT 0.180 1.780 2.365 2.790 ;
      RECT 0.180 6.415 22.730 6.585 ;
      RECT 0.240 0.240 0.410 6.585 ;
      RECT 0.915 1.780 1.085 2.790 ;
      RECT 2.195 1.780 2.365 2.790 ;
      RECT 3.475 1.950 3.645 2.620 ;
      RECT 4.675 1.380 17.805 1.550 ;
      RECT 4.755 1.780 4.925 2.790 ;
      RECT 6.035 1.780 6.205 2.790 ;
      RECT 7.315 1.780 7.485 2.790 ;
      RECT 8.595 1.780 8.765 2.790 ;
      RECT 9.875 1.780 10.045 2.790 ;
      RECT 11.155 1.780 11.325 2.790 ;
      RECT 12.435 1.780 12.605 2.790 ;
      RECT 13.715 1.780 13.885 2.790 ;
      RECT 14.995 1.780 15.165 2.790 ;
      RECT 16.275 1.780 16.445 2.790 ;
      RECT 17.555 1.780 17.725 2.790 ;
      RECT 18.835 1.950 19.005 2.620 ;
      RECT 19.395 0.840 22.730 1.010 ;
      RECT 20.115 1.780 20.285 2.790 ;
      RECT 20.115 1.780 22.730 2.790 ;
      RECT 21.395 1.780 21.565 2.790 ;
      RECT 21.395 1.780 22.730 2.790 ;
      RECT 22.500 0.240 22.670 6.585 ;
    LAYER met1 ;
      RECT 0.180 6.385 22.730 6.615 ;
      RECT 0.210 0.240 0.440 6.585 ;
      RECT 3.430 2.140 3.690 6.085 ;
      RECT 4.675 1.335 22.170 1.595 ;
      RECT 4.710 1.960 4.970 4.985 ;
      RECT 5.990 1.960 6.250 6.085 ;
      RECT 7.270 1.960 7.530 4.985 ;
      RECT 8.550 1.960 8.810 6.085 ;
      RECT 9.830 1.960 10.090 3.885 ;
      RECT 11.110 1.960 11.370 6.085 ;
      RECT 12.390 1.960 12.650 3.885 ;
      RECT 13.670 1.960 13.930 6.085 ;
      RECT 14.950 1.960 15.210 4.985 ;
      RECT 16.230 1.960 16.490 6.085 ;
      RECT 17.510 1.960 17.770 4.985 ;
      RECT 18.790 2.140 19.050 6.085 ;
      RECT 22.470 0.240 22.700 6.585 ;
    LAYER met2 ;
      RECT 0.740 3.055 22.140 3.855 ;
      RECT 0.740 4.155 21.740 4.955 ;
      RECT 0.740 5.255 21.740 6.055 ;
      RECT 10.840 3.055 11.640 3.855 ;
      RECT 10.840 4.155 11.640 4.955 ;
      RECT 10.840 5.255 11.640 6.055 ;
      RECT 21.880 1.305 22.140 3.855 ;
  END
END current_mirror_p_w1_l1_f2_r2_d2_m3

END LIBRARY
