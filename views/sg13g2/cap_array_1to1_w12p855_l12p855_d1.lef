VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_1to1_w12p855_l12p855_d1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 65.640 BY 67.260 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 16.570 0.290 17.150 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 65.350 16.570 65.640 17.150 ;
    END
  END b
  PIN common
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 4.830 2.460 16.845 14.475 ;
    END
  END common
  OBS
    LAYER Metal3 ;
      RECT 0.000 16.570 0.290 48.990 ;
      RECT 0.000 17.150 18.310 17.440 ;
      RECT 0.000 48.700 18.310 48.990 ;
      RECT 18.020 17.150 18.310 18.185 ;
      RECT 18.020 47.955 18.310 48.990 ;
      RECT 47.330 17.150 47.620 18.715 ;
      RECT 47.330 17.150 65.640 17.440 ;
      RECT 47.330 47.425 47.620 48.990 ;
      RECT 47.330 48.700 65.640 48.990 ;
      RECT 65.350 16.570 65.640 48.990 ;
    LAYER Metal4 ;
      RECT 18.020 17.895 47.175 18.185 ;
      RECT 18.020 47.955 47.175 48.245 ;
      RECT 18.465 18.425 47.620 18.715 ;
      RECT 18.465 47.425 47.620 47.715 ;
    LAYER Metal5 ;
      RECT 2.690 18.715 17.865 32.770 ;
      RECT 2.690 33.370 17.865 47.425 ;
      RECT 3.810 0.320 17.865 15.495 ;
      RECT 3.810 51.765 17.865 66.940 ;
      RECT 18.465 0.320 32.520 15.495 ;
      RECT 18.465 16.695 32.520 32.770 ;
      RECT 18.465 33.370 32.520 49.445 ;
      RECT 18.465 51.765 32.520 66.940 ;
      RECT 33.120 0.320 47.175 15.495 ;
      RECT 33.120 16.695 47.175 32.770 ;
      RECT 33.120 33.370 47.175 49.445 ;
      RECT 33.120 51.765 47.175 66.940 ;
      RECT 47.775 0.320 61.830 15.495 ;
      RECT 47.775 18.715 62.950 32.770 ;
      RECT 47.775 33.370 62.950 47.425 ;
      RECT 47.775 51.765 61.830 66.940 ;
    LAYER TopMetal1 ;
      RECT 2.370 19.315 17.265 32.170 ;
      RECT 2.370 33.970 17.265 46.825 ;
      RECT 4.410 0.000 17.265 14.895 ;
      RECT 4.410 2.040 17.265 14.895 ;
      RECT 4.410 19.315 17.265 32.170 ;
      RECT 4.410 33.970 17.265 46.825 ;
      RECT 4.410 52.365 17.265 65.220 ;
      RECT 4.410 52.365 17.265 67.260 ;
      RECT 9.230 32.170 12.440 33.970 ;
      RECT 17.265 6.860 19.065 10.070 ;
      RECT 17.265 24.135 19.065 27.345 ;
      RECT 17.265 38.790 19.065 42.000 ;
      RECT 17.265 57.185 19.065 60.395 ;
      RECT 19.065 0.000 31.920 14.895 ;
      RECT 19.065 2.040 31.920 14.895 ;
      RECT 19.065 19.315 31.920 32.170 ;
      RECT 19.065 33.970 31.920 46.825 ;
      RECT 19.065 52.365 31.920 65.220 ;
      RECT 19.065 52.365 31.920 67.260 ;
      RECT 23.885 14.895 27.095 19.315 ;
      RECT 23.885 32.170 27.095 33.970 ;
      RECT 23.885 46.825 27.095 52.365 ;
      RECT 31.920 6.860 33.720 10.070 ;
      RECT 31.920 24.135 33.720 27.345 ;
      RECT 31.920 38.790 33.720 42.000 ;
      RECT 31.920 57.185 33.720 60.395 ;
      RECT 33.720 0.000 46.575 14.895 ;
      RECT 33.720 2.040 46.575 14.895 ;
      RECT 33.720 19.315 46.575 32.170 ;
      RECT 33.720 33.970 46.575 46.825 ;
      RECT 33.720 52.365 46.575 65.220 ;
      RECT 33.720 52.365 46.575 67.260 ;
      RECT 38.540 14.895 41.750 19.315 ;
      RECT 38.540 32.170 41.750 33.970 ;
      RECT 38.540 46.825 41.750 52.365 ;
      RECT 46.575 6.860 48.375 10.070 ;
      RECT 46.575 24.135 48.375 27.345 ;
      RECT 46.575 38.790 48.375 42.000 ;
      RECT 46.575 57.185 48.375 60.395 ;
      RECT 48.375 0.000 61.230 14.895 ;
      RECT 48.375 2.040 61.230 14.895 ;
      RECT 48.375 19.315 61.230 32.170 ;
      RECT 48.375 19.315 63.270 32.170 ;
      RECT 48.375 33.970 61.230 46.825 ;
      RECT 48.375 33.970 63.270 46.825 ;
      RECT 48.375 52.365 61.230 65.220 ;
      RECT 48.375 52.365 61.230 67.260 ;
      RECT 53.195 32.170 56.405 33.970 ;
  END
END cap_array_1to1_w12p855_l12p855_d1

END LIBRARY
