VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w1_l8_u4_d2_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 12.160 BY 11.760 ;
  PIN t0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.060 0.970 4.560 1.470 ;
    END
  END t0
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.650 10.290 5.150 10.790 ;
    END
  END t1
  PIN t2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.830 0.970 6.330 1.470 ;
    END
  END t2
  PIN t3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.010 10.290 7.510 10.790 ;
    END
  END t3
  PIN t4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.600 0.970 8.100 1.470 ;
    END
  END t4
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 11.860 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 11.200 11.860 11.360 ;
      RECT 0.400 0.400 0.560 11.360 ;
      RECT 0.400 1.470 3.600 1.730 ;
      RECT 0.400 10.030 3.600 10.290 ;
      RECT 1.480 1.470 2.420 1.730 ;
      RECT 1.480 10.030 2.420 10.290 ;
      RECT 2.660 1.470 3.600 1.730 ;
      RECT 2.660 10.030 3.600 10.290 ;
      RECT 3.840 1.470 4.780 1.730 ;
      RECT 3.840 10.030 4.780 10.290 ;
      RECT 3.840 10.030 5.960 10.290 ;
      RECT 4.060 0.970 4.560 1.470 ;
      RECT 4.650 10.290 5.150 10.790 ;
      RECT 5.020 1.470 5.960 1.730 ;
      RECT 5.020 1.470 7.140 1.730 ;
      RECT 5.020 10.030 5.960 10.290 ;
      RECT 5.830 0.970 6.330 1.470 ;
      RECT 6.200 1.470 7.140 1.730 ;
      RECT 6.200 10.030 7.140 10.290 ;
      RECT 6.200 10.030 8.320 10.290 ;
      RECT 7.010 10.290 7.510 10.790 ;
      RECT 7.380 1.470 8.320 1.730 ;
      RECT 7.380 10.030 8.320 10.290 ;
      RECT 7.600 0.970 8.100 1.470 ;
      RECT 8.560 1.470 9.500 1.730 ;
      RECT 8.560 1.470 11.760 1.730 ;
      RECT 8.560 10.030 9.500 10.290 ;
      RECT 8.560 10.030 11.760 10.290 ;
      RECT 9.740 1.470 10.680 1.730 ;
      RECT 9.740 10.030 10.680 10.290 ;
      RECT 11.600 0.400 11.760 11.360 ;
  END
END resistor_string_w1_l8_u4_d2_m2

END LIBRARY
