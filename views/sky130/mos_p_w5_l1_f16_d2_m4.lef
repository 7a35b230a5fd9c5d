VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_p_w5_l1_f16_d2_m4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 28.825 BY 10.870 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 14.425 7.400 15.625 8.600 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 14.425 8.900 15.625 10.100 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.740 0.740 1.940 1.940 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.210 28.645 0.440 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.240 28.645 0.410 ;
      RECT 0.180 1.185 4.310 1.355 ;
      RECT 0.180 2.255 2.310 7.005 ;
      RECT 0.180 2.255 3.590 7.005 ;
      RECT 0.180 10.460 28.645 10.630 ;
      RECT 0.240 0.240 0.410 10.630 ;
      RECT 2.140 2.255 2.310 7.005 ;
      RECT 3.420 2.255 3.590 7.005 ;
      RECT 4.700 3.445 4.870 5.815 ;
      RECT 5.900 1.725 24.150 1.895 ;
      RECT 5.980 2.255 6.150 7.005 ;
      RECT 7.260 2.255 7.430 7.005 ;
      RECT 8.540 2.255 8.710 7.005 ;
      RECT 9.820 2.255 9.990 7.005 ;
      RECT 11.100 2.255 11.270 7.005 ;
      RECT 12.380 2.255 12.550 7.005 ;
      RECT 13.660 2.255 13.830 7.005 ;
      RECT 14.940 2.255 15.110 7.005 ;
      RECT 16.220 2.255 16.390 7.005 ;
      RECT 17.500 2.255 17.670 7.005 ;
      RECT 18.780 2.255 18.950 7.005 ;
      RECT 20.060 2.255 20.230 7.005 ;
      RECT 21.340 2.255 21.510 7.005 ;
      RECT 22.620 2.255 22.790 7.005 ;
      RECT 23.900 2.255 24.070 7.005 ;
      RECT 25.180 3.445 25.350 5.815 ;
      RECT 25.740 1.185 28.645 1.355 ;
      RECT 26.460 2.255 26.630 7.005 ;
      RECT 26.460 2.255 28.645 7.005 ;
      RECT 27.740 2.255 27.910 7.005 ;
      RECT 27.740 2.255 28.645 7.005 ;
      RECT 28.415 0.240 28.585 10.630 ;
    LAYER met1 ;
      RECT 0.180 10.430 28.645 10.660 ;
      RECT 0.210 0.240 0.440 10.630 ;
      RECT 0.740 0.740 1.940 1.940 ;
      RECT 0.740 1.680 24.150 1.940 ;
      RECT 4.655 3.585 4.915 10.130 ;
      RECT 5.935 2.325 6.195 8.630 ;
      RECT 7.215 2.325 7.475 10.130 ;
      RECT 8.495 2.325 8.755 8.630 ;
      RECT 9.775 2.325 10.035 10.130 ;
      RECT 11.055 2.325 11.315 8.630 ;
      RECT 12.335 2.325 12.595 10.130 ;
      RECT 13.615 2.325 13.875 8.630 ;
      RECT 14.895 2.325 15.155 10.130 ;
      RECT 16.175 2.325 16.435 8.630 ;
      RECT 17.455 2.325 17.715 10.130 ;
      RECT 18.735 2.325 18.995 8.630 ;
      RECT 20.015 2.325 20.275 10.130 ;
      RECT 21.295 2.325 21.555 8.630 ;
      RECT 22.575 2.325 22.835 10.130 ;
      RECT 23.855 2.325 24.115 8.630 ;
      RECT 25.135 3.585 25.395 10.130 ;
      RECT 28.385 0.240 28.615 10.630 ;
    LAYER met2 ;
      RECT 0.740 0.740 1.940 1.940 ;
      RECT 1.965 7.400 28.085 8.600 ;
      RECT 1.965 8.900 28.085 10.100 ;
      RECT 14.425 7.400 15.625 8.600 ;
      RECT 14.425 8.900 15.625 10.100 ;
    LAYER met3 ;
      RECT 0.740 0.740 1.940 1.940 ;
      RECT 14.425 7.400 15.625 8.600 ;
      RECT 14.425 8.900 15.625 10.100 ;
  END
END mos_p_w5_l1_f16_d2_m4

END LIBRARY
