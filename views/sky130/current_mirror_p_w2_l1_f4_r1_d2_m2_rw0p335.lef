VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO current_mirror_p_w2_l1_f4_r1_d2_m2_rw0p335
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 28.120 BY 6.695 ;
  PIN ref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 13.595 4.100 14.095 4.600 ;
    END
  END ref
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 13.595 4.740 14.095 5.240 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 13.595 5.380 14.095 5.880 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.230 27.940 0.460 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.260 27.940 0.430 ;
      RECT 0.180 0.885 3.130 1.055 ;
      RECT 0.180 1.815 1.130 3.845 ;
      RECT 0.180 1.815 2.410 3.845 ;
      RECT 0.180 6.260 27.940 6.430 ;
      RECT 0.260 0.260 0.430 6.430 ;
      RECT 0.960 1.815 1.130 3.845 ;
      RECT 2.240 1.815 2.410 3.845 ;
      RECT 3.520 2.325 3.690 3.335 ;
      RECT 4.720 1.425 22.970 1.595 ;
      RECT 4.800 1.815 4.970 3.845 ;
      RECT 6.080 1.815 6.250 3.845 ;
      RECT 7.360 1.815 7.530 3.845 ;
      RECT 8.640 1.815 8.810 3.845 ;
      RECT 9.920 1.815 10.090 3.845 ;
      RECT 11.200 1.815 11.370 3.845 ;
      RECT 12.480 1.815 12.650 3.845 ;
      RECT 13.760 1.815 13.930 3.845 ;
      RECT 15.040 1.815 15.210 3.845 ;
      RECT 16.320 1.815 16.490 3.845 ;
      RECT 17.600 1.815 17.770 3.845 ;
      RECT 18.880 1.815 19.050 3.845 ;
      RECT 20.160 1.815 20.330 3.845 ;
      RECT 21.440 1.815 21.610 3.845 ;
      RECT 22.720 1.815 22.890 3.845 ;
      RECT 24.000 2.325 24.170 3.335 ;
      RECT 24.560 0.885 27.940 1.055 ;
      RECT 25.280 1.815 25.450 3.845 ;
      RECT 25.280 1.815 27.940 3.845 ;
      RECT 26.560 1.815 26.730 3.845 ;
      RECT 26.560 1.815 27.940 3.845 ;
      RECT 27.685 0.260 27.855 6.430 ;
    LAYER met1 ;
      RECT 0.180 6.230 27.940 6.460 ;
      RECT 0.230 0.260 0.460 6.430 ;
      RECT 3.475 2.505 3.735 5.910 ;
      RECT 4.720 1.380 27.335 1.640 ;
      RECT 4.755 1.965 5.015 5.270 ;
      RECT 6.035 1.965 6.295 5.910 ;
      RECT 7.315 1.965 7.575 5.270 ;
      RECT 8.595 1.965 8.855 5.910 ;
      RECT 9.875 1.965 10.135 4.630 ;
      RECT 11.155 1.965 11.415 5.910 ;
      RECT 12.435 1.965 12.695 4.630 ;
      RECT 13.715 1.965 13.975 5.910 ;
      RECT 14.995 1.965 15.255 4.630 ;
      RECT 16.275 1.965 16.535 5.910 ;
      RECT 17.555 1.965 17.815 4.630 ;
      RECT 18.835 1.965 19.095 5.910 ;
      RECT 20.115 1.965 20.375 5.270 ;
      RECT 21.395 1.965 21.655 5.910 ;
      RECT 22.675 1.965 22.935 5.270 ;
      RECT 23.955 2.505 24.215 5.910 ;
      RECT 27.655 0.260 27.885 6.430 ;
    LAYER met2 ;
      RECT 0.785 4.100 27.305 4.600 ;
      RECT 0.785 4.740 26.905 5.240 ;
      RECT 0.785 5.380 26.905 5.880 ;
      RECT 27.045 1.350 27.305 4.600 ;
  END
END current_mirror_p_w2_l1_f4_r1_d2_m2_rw0p335

END LIBRARY
