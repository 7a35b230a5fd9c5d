VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_n_w3_l0p5_f5_d1_m3_rw0p345
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 8.285 BY 7.725 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.155 5.055 4.955 5.855 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.155 6.155 4.955 6.955 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.740 0.795 1.540 1.595 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.180 8.160 0.410 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.210 8.160 0.380 ;
      RECT 0.125 0.840 2.380 1.010 ;
      RECT 0.125 1.760 1.910 4.810 ;
      RECT 0.125 7.340 8.160 7.510 ;
      RECT 0.210 0.210 0.380 7.510 ;
      RECT 1.740 1.760 1.910 4.810 ;
      RECT 2.520 2.440 2.690 4.130 ;
      RECT 3.220 1.380 5.890 1.550 ;
      RECT 3.300 1.760 3.470 4.810 ;
      RECT 4.080 1.760 4.250 4.810 ;
      RECT 4.860 1.760 5.030 4.810 ;
      RECT 5.640 1.760 5.810 4.810 ;
      RECT 6.420 2.440 6.590 4.130 ;
      RECT 6.730 0.840 8.160 1.010 ;
      RECT 7.200 1.760 7.370 4.810 ;
      RECT 7.200 1.760 8.160 4.810 ;
      RECT 7.900 0.210 8.070 7.510 ;
    LAYER met1 ;
      RECT 0.125 7.310 8.160 7.540 ;
      RECT 0.180 0.210 0.410 7.510 ;
      RECT 0.740 0.795 1.540 1.595 ;
      RECT 0.740 1.335 5.890 1.595 ;
      RECT 2.475 2.600 2.735 6.985 ;
      RECT 3.255 1.880 3.515 5.885 ;
      RECT 4.035 1.880 4.295 6.985 ;
      RECT 4.815 1.880 5.075 5.885 ;
      RECT 5.595 1.880 5.855 6.985 ;
      RECT 6.375 2.600 6.635 5.885 ;
      RECT 7.870 0.210 8.100 7.510 ;
    LAYER met2 ;
      RECT 0.740 0.795 1.540 1.595 ;
      RECT 1.565 5.055 7.545 5.855 ;
      RECT 1.565 6.155 7.545 6.955 ;
      RECT 4.155 5.055 4.955 5.855 ;
      RECT 4.155 6.155 4.955 6.955 ;
  END
END mos_n_w3_l0p5_f5_d1_m3_rw0p345

END LIBRARY
