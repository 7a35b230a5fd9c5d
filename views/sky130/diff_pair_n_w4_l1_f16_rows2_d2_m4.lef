VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_n_w4_l1_f16_rows2_d2_m4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 27.490 BY 27.070 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 11.645 8.435 12.845 9.635 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 14.645 17.435 15.845 18.635 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 13.145 12.935 14.345 14.135 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 13.145 2.215 14.345 3.415 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 13.145 23.655 14.345 24.855 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.155 27.365 0.385 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.185 27.365 0.355 ;
      RECT 0.125 3.220 3.030 3.390 ;
      RECT 0.125 4.130 1.030 8.200 ;
      RECT 0.125 4.130 2.310 8.200 ;
      RECT 0.125 18.870 1.030 22.940 ;
      RECT 0.125 18.870 2.310 22.940 ;
      RECT 0.125 23.680 3.030 23.850 ;
      RECT 0.125 26.715 27.365 26.885 ;
      RECT 0.185 0.185 0.355 26.885 ;
      RECT 0.860 4.130 1.030 8.200 ;
      RECT 0.860 18.870 1.030 22.940 ;
      RECT 2.140 4.130 2.310 8.200 ;
      RECT 2.140 18.870 2.310 22.940 ;
      RECT 3.420 5.150 3.590 7.180 ;
      RECT 3.420 19.890 3.590 21.920 ;
      RECT 4.620 3.760 7.510 3.930 ;
      RECT 4.620 23.140 7.510 23.310 ;
      RECT 4.700 4.130 4.870 8.200 ;
      RECT 4.700 18.870 4.870 22.940 ;
      RECT 5.980 4.130 6.150 8.200 ;
      RECT 5.980 18.870 6.150 22.940 ;
      RECT 7.260 4.130 7.430 8.200 ;
      RECT 7.260 18.870 7.430 22.940 ;
      RECT 8.540 4.130 8.710 8.200 ;
      RECT 8.540 18.870 8.710 22.940 ;
      RECT 9.740 3.760 12.630 3.930 ;
      RECT 9.740 23.140 12.630 23.310 ;
      RECT 9.820 4.130 9.990 8.200 ;
      RECT 9.820 18.870 9.990 22.940 ;
      RECT 11.100 4.130 11.270 8.200 ;
      RECT 11.100 18.870 11.270 22.940 ;
      RECT 12.380 4.130 12.550 8.200 ;
      RECT 12.380 18.870 12.550 22.940 ;
      RECT 13.660 4.130 13.830 8.200 ;
      RECT 13.660 18.870 13.830 22.940 ;
      RECT 14.860 3.760 17.750 3.930 ;
      RECT 14.860 23.140 17.750 23.310 ;
      RECT 14.940 4.130 15.110 8.200 ;
      RECT 14.940 18.870 15.110 22.940 ;
      RECT 16.220 4.130 16.390 8.200 ;
      RECT 16.220 18.870 16.390 22.940 ;
      RECT 17.500 4.130 17.670 8.200 ;
      RECT 17.500 18.870 17.670 22.940 ;
      RECT 18.780 4.130 18.950 8.200 ;
      RECT 18.780 18.870 18.950 22.940 ;
      RECT 19.980 3.760 22.870 3.930 ;
      RECT 19.980 23.140 22.870 23.310 ;
      RECT 20.060 4.130 20.230 8.200 ;
      RECT 20.060 18.870 20.230 22.940 ;
      RECT 21.340 4.130 21.510 8.200 ;
      RECT 21.340 18.870 21.510 22.940 ;
      RECT 22.620 4.130 22.790 8.200 ;
      RECT 22.620 18.870 22.790 22.940 ;
      RECT 23.900 5.150 24.070 7.180 ;
      RECT 23.900 19.890 24.070 21.920 ;
      RECT 24.460 3.220 27.365 3.390 ;
      RECT 24.460 23.680 27.365 23.850 ;
      RECT 25.180 4.130 25.350 8.200 ;
      RECT 25.180 4.130 27.365 8.200 ;
      RECT 25.180 18.870 25.350 22.940 ;
      RECT 25.180 18.870 27.365 22.940 ;
      RECT 26.460 4.130 26.630 8.200 ;
      RECT 26.460 4.130 27.365 8.200 ;
      RECT 26.460 18.870 26.630 22.940 ;
      RECT 26.460 18.870 27.365 22.940 ;
      RECT 27.135 0.185 27.305 26.885 ;
    LAYER met1 ;
      RECT 0.125 26.685 27.365 26.915 ;
      RECT 0.155 0.185 0.385 26.885 ;
      RECT 3.375 5.300 3.635 12.665 ;
      RECT 3.375 14.405 3.635 21.770 ;
      RECT 4.620 3.715 7.510 3.975 ;
      RECT 4.620 23.095 7.510 23.355 ;
      RECT 4.655 4.220 4.915 12.665 ;
      RECT 4.655 14.405 4.915 22.850 ;
      RECT 5.935 0.685 6.195 3.975 ;
      RECT 5.935 4.220 6.195 12.665 ;
      RECT 5.935 14.405 6.195 22.850 ;
      RECT 5.935 23.095 6.195 26.385 ;
      RECT 7.215 4.220 7.475 12.665 ;
      RECT 7.215 14.405 7.475 22.850 ;
      RECT 8.495 4.220 8.755 12.665 ;
      RECT 8.495 14.405 8.755 22.850 ;
      RECT 9.740 3.715 12.630 3.975 ;
      RECT 9.740 23.095 12.630 23.355 ;
      RECT 9.775 4.220 10.035 12.665 ;
      RECT 9.775 14.405 10.035 22.850 ;
      RECT 11.055 0.685 11.315 3.975 ;
      RECT 11.055 4.220 11.315 12.665 ;
      RECT 11.055 14.405 11.315 22.850 ;
      RECT 11.055 23.095 11.315 26.385 ;
      RECT 12.335 4.220 12.595 12.665 ;
      RECT 12.335 14.405 12.595 22.850 ;
      RECT 13.615 4.220 13.875 12.665 ;
      RECT 13.615 14.405 13.875 22.850 ;
      RECT 14.860 3.715 17.750 3.975 ;
      RECT 14.860 23.095 17.750 23.355 ;
      RECT 14.895 4.220 15.155 12.665 ;
      RECT 14.895 14.405 15.155 22.850 ;
      RECT 16.175 0.685 16.435 3.975 ;
      RECT 16.175 4.220 16.435 12.665 ;
      RECT 16.175 14.405 16.435 22.850 ;
      RECT 16.175 23.095 16.435 26.385 ;
      RECT 17.455 4.220 17.715 12.665 ;
      RECT 17.455 14.405 17.715 22.850 ;
      RECT 18.735 4.220 18.995 12.665 ;
      RECT 18.735 14.405 18.995 22.850 ;
      RECT 19.980 3.715 22.870 3.975 ;
      RECT 19.980 23.095 22.870 23.355 ;
      RECT 20.015 4.220 20.275 12.665 ;
      RECT 20.015 14.405 20.275 22.850 ;
      RECT 21.295 0.685 21.555 3.975 ;
      RECT 21.295 4.220 21.555 12.665 ;
      RECT 21.295 14.405 21.555 22.850 ;
      RECT 21.295 23.095 21.555 26.385 ;
      RECT 22.575 4.220 22.835 12.665 ;
      RECT 22.575 14.405 22.835 22.850 ;
      RECT 23.855 5.300 24.115 12.665 ;
      RECT 23.855 14.405 24.115 21.770 ;
      RECT 27.105 0.185 27.335 26.885 ;
    LAYER met2 ;
      RECT 0.685 8.435 26.805 9.635 ;
      RECT 0.685 9.935 26.805 11.135 ;
      RECT 0.685 11.435 26.805 12.635 ;
      RECT 0.685 14.435 26.805 15.635 ;
      RECT 0.685 15.935 26.805 17.135 ;
      RECT 0.685 17.435 26.805 18.635 ;
      RECT 4.435 0.715 23.055 1.915 ;
      RECT 4.435 2.215 23.055 3.415 ;
      RECT 4.435 23.655 23.055 24.855 ;
      RECT 4.435 25.155 23.055 26.355 ;
      RECT 13.145 2.215 14.345 3.415 ;
      RECT 13.145 23.655 14.345 24.855 ;
    LAYER met3 ;
      RECT 4.435 2.215 5.635 26.355 ;
      RECT 11.645 8.435 12.845 9.635 ;
      RECT 11.645 8.435 12.845 15.635 ;
      RECT 13.145 2.215 14.345 3.415 ;
      RECT 13.145 9.935 14.345 17.135 ;
      RECT 13.145 12.935 14.345 14.135 ;
      RECT 13.145 23.655 14.345 24.855 ;
      RECT 14.645 11.435 15.845 18.635 ;
      RECT 14.645 17.435 15.845 18.635 ;
      RECT 21.855 0.715 23.055 24.855 ;
  END
END diff_pair_n_w4_l1_f16_rows2_d2_m4

END LIBRARY
