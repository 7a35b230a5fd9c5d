VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO current_mirror_p_w2_l0p5_f2_r4_d2_m4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 21.150 BY 9.025 ;
  PIN ref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 9.760 4.055 10.960 5.255 ;
    END
  END ref
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 9.760 5.555 10.960 6.755 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 9.760 7.055 10.960 8.255 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.210 20.970 0.440 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.240 20.970 0.410 ;
      RECT 0.180 0.840 2.335 1.010 ;
      RECT 0.180 1.770 1.085 3.800 ;
      RECT 0.180 1.770 1.865 3.800 ;
      RECT 0.180 8.615 20.970 8.785 ;
      RECT 0.240 0.240 0.410 8.785 ;
      RECT 0.915 1.770 1.085 3.800 ;
      RECT 1.695 1.770 1.865 3.800 ;
      RECT 2.475 2.280 2.645 3.290 ;
      RECT 3.175 1.380 17.545 1.550 ;
      RECT 3.255 1.770 3.425 3.800 ;
      RECT 4.035 1.770 4.205 3.800 ;
      RECT 4.815 1.770 4.985 3.800 ;
      RECT 5.595 1.770 5.765 3.800 ;
      RECT 6.375 1.770 6.545 3.800 ;
      RECT 7.155 1.770 7.325 3.800 ;
      RECT 7.935 1.770 8.105 3.800 ;
      RECT 8.715 1.770 8.885 3.800 ;
      RECT 9.495 1.770 9.665 3.800 ;
      RECT 10.275 1.770 10.445 3.800 ;
      RECT 11.055 1.770 11.225 3.800 ;
      RECT 11.835 1.770 12.005 3.800 ;
      RECT 12.615 1.770 12.785 3.800 ;
      RECT 13.395 1.770 13.565 3.800 ;
      RECT 14.175 1.770 14.345 3.800 ;
      RECT 14.955 1.770 15.125 3.800 ;
      RECT 15.735 1.770 15.905 3.800 ;
      RECT 16.515 1.770 16.685 3.800 ;
      RECT 17.295 1.770 17.465 3.800 ;
      RECT 18.075 2.280 18.245 3.290 ;
      RECT 18.385 0.840 20.970 1.010 ;
      RECT 18.855 1.770 19.025 3.800 ;
      RECT 18.855 1.770 20.970 3.800 ;
      RECT 19.635 1.770 19.805 3.800 ;
      RECT 19.635 1.770 20.970 3.800 ;
      RECT 20.740 0.240 20.910 8.785 ;
    LAYER met1 ;
      RECT 0.180 8.585 20.970 8.815 ;
      RECT 0.210 0.240 0.440 8.785 ;
      RECT 2.430 2.460 2.690 8.285 ;
      RECT 3.175 1.335 20.410 1.595 ;
      RECT 3.210 1.920 3.470 6.785 ;
      RECT 3.990 1.920 4.250 8.285 ;
      RECT 4.770 1.920 5.030 6.785 ;
      RECT 5.550 1.920 5.810 8.285 ;
      RECT 6.330 1.920 6.590 6.785 ;
      RECT 7.110 1.920 7.370 8.285 ;
      RECT 7.890 1.920 8.150 6.785 ;
      RECT 8.670 1.920 8.930 8.285 ;
      RECT 9.450 1.920 9.710 5.285 ;
      RECT 10.230 1.920 10.490 8.285 ;
      RECT 11.010 1.920 11.270 5.285 ;
      RECT 11.790 1.920 12.050 8.285 ;
      RECT 12.570 1.920 12.830 6.785 ;
      RECT 13.350 1.920 13.610 8.285 ;
      RECT 14.130 1.920 14.390 6.785 ;
      RECT 14.910 1.920 15.170 8.285 ;
      RECT 15.690 1.920 15.950 6.785 ;
      RECT 16.470 1.920 16.730 8.285 ;
      RECT 17.250 1.920 17.510 6.785 ;
      RECT 18.030 2.460 18.290 8.285 ;
      RECT 20.710 0.240 20.940 8.785 ;
    LAYER met2 ;
      RECT 0.740 4.055 20.380 5.255 ;
      RECT 0.740 5.555 19.980 6.755 ;
      RECT 0.740 7.055 19.980 8.255 ;
      RECT 9.760 4.055 10.960 5.255 ;
      RECT 9.760 5.555 10.960 6.755 ;
      RECT 9.760 7.055 10.960 8.255 ;
      RECT 20.120 1.305 20.380 5.255 ;
    LAYER met3 ;
      RECT 9.760 4.055 10.960 5.255 ;
      RECT 9.760 5.555 10.960 6.755 ;
      RECT 9.760 7.055 10.960 8.255 ;
  END
END current_mirror_p_w2_l0p5_f2_r4_d2_m4

END LIBRARY
