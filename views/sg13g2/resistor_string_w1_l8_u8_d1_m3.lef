VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w1_l8_u8_d1_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 14.520 BY 12.180 ;
  PIN t0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.730 0.880 3.530 1.680 ;
    END
  END t0
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.320 10.500 4.120 11.300 ;
    END
  END t1
  PIN t2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.500 0.880 5.300 1.680 ;
    END
  END t2
  PIN t3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.680 10.500 6.480 11.300 ;
    END
  END t3
  PIN t4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.860 0.880 7.660 1.680 ;
    END
  END t4
  PIN t5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.040 10.500 8.840 11.300 ;
    END
  END t5
  PIN t6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.220 0.880 10.020 1.680 ;
    END
  END t6
  PIN t7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.400 10.500 11.200 11.300 ;
    END
  END t7
  PIN t8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.990 0.880 11.790 1.680 ;
    END
  END t8
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 14.220 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 11.620 14.220 11.780 ;
      RECT 0.400 0.400 0.560 11.780 ;
      RECT 0.400 1.680 2.420 1.940 ;
      RECT 0.400 10.240 2.420 10.500 ;
      RECT 1.480 1.680 2.420 1.940 ;
      RECT 1.480 10.240 2.420 10.500 ;
      RECT 2.660 1.680 3.600 1.940 ;
      RECT 2.660 10.240 3.600 10.500 ;
      RECT 2.660 10.240 4.780 10.500 ;
      RECT 2.730 0.880 3.530 1.680 ;
      RECT 3.320 10.500 4.120 11.300 ;
      RECT 3.840 1.680 4.780 1.940 ;
      RECT 3.840 1.680 5.960 1.940 ;
      RECT 3.840 10.240 4.780 10.500 ;
      RECT 4.500 0.880 5.300 1.680 ;
      RECT 5.020 1.680 5.960 1.940 ;
      RECT 5.020 10.240 5.960 10.500 ;
      RECT 5.020 10.240 7.140 10.500 ;
      RECT 5.680 10.500 6.480 11.300 ;
      RECT 6.200 1.680 7.140 1.940 ;
      RECT 6.200 1.680 8.320 1.940 ;
      RECT 6.200 10.240 7.140 10.500 ;
      RECT 6.860 0.880 7.660 1.680 ;
      RECT 7.380 1.680 8.320 1.940 ;
      RECT 7.380 10.240 8.320 10.500 ;
      RECT 7.380 10.240 9.500 10.500 ;
      RECT 8.040 10.500 8.840 11.300 ;
      RECT 8.560 1.680 9.500 1.940 ;
      RECT 8.560 1.680 10.680 1.940 ;
      RECT 8.560 10.240 9.500 10.500 ;
      RECT 9.220 0.880 10.020 1.680 ;
      RECT 9.740 1.680 10.680 1.940 ;
      RECT 9.740 10.240 10.680 10.500 ;
      RECT 9.740 10.240 11.860 10.500 ;
      RECT 10.400 10.500 11.200 11.300 ;
      RECT 10.920 1.680 11.860 1.940 ;
      RECT 10.920 10.240 11.860 10.500 ;
      RECT 10.990 0.880 11.790 1.680 ;
      RECT 12.100 1.680 13.040 1.940 ;
      RECT 12.100 1.680 14.120 1.940 ;
      RECT 12.100 10.240 13.040 10.500 ;
      RECT 12.100 10.240 14.120 10.500 ;
      RECT 13.960 0.400 14.120 11.780 ;
    LAYER Metal2 ;
      RECT 2.730 0.880 3.530 1.680 ;
      RECT 3.320 10.500 4.120 11.300 ;
      RECT 4.500 0.880 5.300 1.680 ;
      RECT 5.680 10.500 6.480 11.300 ;
      RECT 6.860 0.880 7.660 1.680 ;
      RECT 8.040 10.500 8.840 11.300 ;
      RECT 9.220 0.880 10.020 1.680 ;
      RECT 10.400 10.500 11.200 11.300 ;
      RECT 10.990 0.880 11.790 1.680 ;
  END
END resistor_string_w1_l8_u8_d1_m3

END LIBRARY
