VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_p_w2_l0p5_f8_rows1_d2_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 21.300 BY 9.480 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.400 5.560 10.900 6.060 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.400 6.300 10.900 6.800 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.400 7.780 10.900 8.280 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.400 1.985 10.900 2.485 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.400 1.245 10.900 1.745 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.340 21.060 0.500 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.240 8.980 21.060 9.140 ;
      RECT 0.340 0.340 0.500 9.140 ;
      RECT 1.330 0.240 1.490 5.120 ;
      RECT 1.330 0.240 2.860 2.430 ;
      RECT 1.330 3.160 1.490 5.120 ;
      RECT 2.210 0.240 2.370 5.120 ;
      RECT 2.210 3.160 2.370 5.120 ;
      RECT 3.065 3.670 3.275 7.585 ;
      RECT 3.920 2.725 5.940 2.935 ;
      RECT 3.920 2.750 5.940 2.910 ;
      RECT 3.945 3.160 4.155 7.585 ;
      RECT 4.825 1.200 5.035 2.935 ;
      RECT 4.825 3.160 5.035 7.585 ;
      RECT 5.705 3.160 5.915 7.585 ;
      RECT 6.585 3.160 6.795 7.585 ;
      RECT 7.440 2.725 9.460 2.935 ;
      RECT 7.440 2.750 9.460 2.910 ;
      RECT 7.465 3.160 7.675 7.585 ;
      RECT 8.345 1.200 8.555 2.935 ;
      RECT 8.345 3.160 8.555 7.585 ;
      RECT 9.225 3.160 9.435 7.585 ;
      RECT 10.105 3.670 10.315 7.585 ;
      RECT 10.430 2.750 10.870 2.910 ;
      RECT 10.570 0.240 10.730 2.910 ;
      RECT 10.985 3.670 11.195 7.585 ;
      RECT 11.840 2.725 13.860 2.935 ;
      RECT 11.840 2.750 13.860 2.910 ;
      RECT 11.865 3.160 12.075 7.585 ;
      RECT 12.745 1.200 12.955 2.935 ;
      RECT 12.745 3.160 12.955 7.585 ;
      RECT 13.625 3.160 13.835 7.585 ;
      RECT 14.505 3.160 14.715 7.585 ;
      RECT 15.360 2.725 17.380 2.935 ;
      RECT 15.360 2.750 17.380 2.910 ;
      RECT 15.385 3.160 15.595 7.585 ;
      RECT 16.265 1.200 16.475 2.935 ;
      RECT 16.265 3.160 16.475 7.585 ;
      RECT 17.145 3.160 17.355 7.585 ;
      RECT 18.025 3.670 18.235 7.585 ;
      RECT 18.440 0.240 19.970 2.430 ;
      RECT 18.930 0.240 19.090 5.120 ;
      RECT 18.930 3.160 19.090 5.120 ;
      RECT 19.810 0.240 19.970 5.120 ;
      RECT 19.810 3.160 19.970 5.120 ;
      RECT 20.800 0.340 20.960 9.140 ;
    LAYER Metal2 ;
      RECT 1.200 5.560 20.100 6.060 ;
      RECT 1.200 6.300 20.100 6.800 ;
      RECT 1.200 7.040 20.100 7.540 ;
      RECT 4.825 1.245 16.475 1.745 ;
      RECT 4.825 1.985 16.475 2.485 ;
      RECT 6.440 7.540 6.940 7.780 ;
      RECT 6.440 7.780 14.860 8.280 ;
      RECT 14.360 7.540 14.860 7.780 ;
  END
END diff_pair_p_w2_l0p5_f8_rows1_d2_m2

END LIBRARY
