VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_n_w10_l1_f8_d2_m4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 20.860 BY 17.030 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 10.510 13.085 11.710 14.285 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 10.510 14.525 11.710 15.725 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.260 1.260 2.460 2.460 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 20.560 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 16.470 20.560 16.630 ;
      RECT 0.400 0.400 0.560 16.630 ;
      RECT 1.260 1.260 2.460 2.460 ;
      RECT 1.260 2.250 15.380 2.460 ;
      RECT 2.750 0.300 5.030 1.955 ;
      RECT 2.750 2.775 2.910 12.555 ;
      RECT 2.750 2.775 2.910 16.730 ;
      RECT 4.130 2.775 4.290 12.555 ;
      RECT 4.130 2.775 4.290 16.730 ;
      RECT 5.485 5.155 5.695 15.770 ;
      RECT 6.840 2.275 15.380 2.435 ;
      RECT 6.865 2.775 7.075 14.330 ;
      RECT 8.245 2.775 8.455 15.770 ;
      RECT 9.625 2.775 9.835 14.330 ;
      RECT 11.005 2.775 11.215 15.770 ;
      RECT 12.385 2.775 12.595 14.330 ;
      RECT 13.765 2.775 13.975 15.770 ;
      RECT 15.145 2.775 15.355 14.330 ;
      RECT 16.525 5.155 16.735 15.770 ;
      RECT 17.190 0.300 19.470 1.955 ;
      RECT 17.930 2.775 18.090 12.555 ;
      RECT 17.930 2.775 18.090 16.730 ;
      RECT 19.310 2.775 19.470 12.555 ;
      RECT 19.310 2.775 19.470 16.730 ;
      RECT 20.300 0.400 20.460 16.630 ;
    LAYER Metal2 ;
      RECT 1.260 1.260 2.460 2.460 ;
      RECT 2.620 13.085 19.600 14.285 ;
      RECT 2.620 14.525 19.600 15.725 ;
      RECT 10.510 13.085 11.710 14.285 ;
      RECT 10.510 14.525 11.710 15.725 ;
    LAYER Metal3 ;
      RECT 1.260 1.260 2.460 2.460 ;
      RECT 10.510 13.085 11.710 14.285 ;
      RECT 10.510 14.525 11.710 15.725 ;
  END
END mos_n_w10_l1_f8_d2_m4

END LIBRARY
