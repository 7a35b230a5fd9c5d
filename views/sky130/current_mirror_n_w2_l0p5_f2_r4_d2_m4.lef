VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO current_mirror_n_w2_l0p5_f2_r4_d2_m4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 21.040 BY 8.915 ;
  PIN ref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 9.705 4.000 10.905 5.200 ;
    END
  END ref
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 9.705 5.500 10.905 6.700 ;
    END
  END out
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 9.705 7.000 10.905 8.200 ;
    END
  END s
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.155 20.915 0.385 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.185 20.915 0.355 ;
      RECT 0.125 0.785 2.280 0.955 ;
      RECT 0.125 1.715 1.030 3.745 ;
      RECT 0.125 1.715 1.810 3.745 ;
      RECT 0.125 8.560 20.915 8.730 ;
      RECT 0.185 0.185 0.355 8.730 ;
      RECT 0.860 1.715 1.030 3.745 ;
      RECT 1.640 1.715 1.810 3.745 ;
      RECT 2.420 2.225 2.590 3.235 ;
      RECT 3.120 1.325 17.490 1.495 ;
      RECT 3.200 1.715 3.370 3.745 ;
      RECT 3.980 1.715 4.150 3.745 ;
      RECT 4.760 1.715 4.930 3.745 ;
      RECT 5.540 1.715 5.710 3.745 ;
      RECT 6.320 1.715 6.490 3.745 ;
      RECT 7.100 1.715 7.270 3.745 ;
      RECT 7.880 1.715 8.050 3.745 ;
      RECT 8.660 1.715 8.830 3.745 ;
      RECT 9.440 1.715 9.610 3.745 ;
      RECT 10.220 1.715 10.390 3.745 ;
      RECT 11.000 1.715 11.170 3.745 ;
      RECT 11.780 1.715 11.950 3.745 ;
      RECT 12.560 1.715 12.730 3.745 ;
      RECT 13.340 1.715 13.510 3.745 ;
      RECT 14.120 1.715 14.290 3.745 ;
      RECT 14.900 1.715 15.070 3.745 ;
      RECT 15.680 1.715 15.850 3.745 ;
      RECT 16.460 1.715 16.630 3.745 ;
      RECT 17.240 1.715 17.410 3.745 ;
      RECT 18.020 2.225 18.190 3.235 ;
      RECT 18.330 0.785 20.915 0.955 ;
      RECT 18.800 1.715 18.970 3.745 ;
      RECT 18.800 1.715 20.915 3.745 ;
      RECT 19.580 1.715 19.750 3.745 ;
      RECT 19.580 1.715 20.915 3.745 ;
      RECT 20.685 0.185 20.855 8.730 ;
    LAYER met1 ;
      RECT 0.125 8.530 20.915 8.760 ;
      RECT 0.155 0.185 0.385 8.730 ;
      RECT 2.375 2.405 2.635 8.230 ;
      RECT 3.120 1.280 20.355 1.540 ;
      RECT 3.155 1.865 3.415 6.730 ;
      RECT 3.935 1.865 4.195 8.230 ;
      RECT 4.715 1.865 4.975 6.730 ;
      RECT 5.495 1.865 5.755 8.230 ;
      RECT 6.275 1.865 6.535 6.730 ;
      RECT 7.055 1.865 7.315 8.230 ;
      RECT 7.835 1.865 8.095 6.730 ;
      RECT 8.615 1.865 8.875 8.230 ;
      RECT 9.395 1.865 9.655 5.230 ;
      RECT 10.175 1.865 10.435 8.230 ;
      RECT 10.955 1.865 11.215 5.230 ;
      RECT 11.735 1.865 11.995 8.230 ;
      RECT 12.515 1.865 12.775 6.730 ;
      RECT 13.295 1.865 13.555 8.230 ;
      RECT 14.075 1.865 14.335 6.730 ;
      RECT 14.855 1.865 15.115 8.230 ;
      RECT 15.635 1.865 15.895 6.730 ;
      RECT 16.415 1.865 16.675 8.230 ;
      RECT 17.195 1.865 17.455 6.730 ;
      RECT 17.975 2.405 18.235 8.230 ;
      RECT 20.655 0.185 20.885 8.730 ;
    LAYER met2 ;
      RECT 0.685 4.000 20.325 5.200 ;
      RECT 0.685 5.500 19.925 6.700 ;
      RECT 0.685 7.000 19.925 8.200 ;
      RECT 9.705 4.000 10.905 5.200 ;
      RECT 9.705 5.500 10.905 6.700 ;
      RECT 9.705 7.000 10.905 8.200 ;
      RECT 20.065 1.250 20.325 5.200 ;
    LAYER met3 ;
      RECT 9.705 4.000 10.905 5.200 ;
      RECT 9.705 5.500 10.905 6.700 ;
      RECT 9.705 7.000 10.905 8.200 ;
  END
END current_mirror_n_w2_l0p5_f2_r4_d2_m4

END LIBRARY
