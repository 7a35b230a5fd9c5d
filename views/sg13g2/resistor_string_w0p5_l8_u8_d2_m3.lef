VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_w0p5_l8_u8_d2_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 11.650 BY 12.180 ;
  PIN t0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.800 0.880 3.600 1.680 ;
    END
  END t0
  PIN t1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.175 10.500 3.975 11.300 ;
    END
  END t1
  PIN t2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.925 0.880 4.725 1.680 ;
    END
  END t2
  PIN t3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.675 10.500 5.475 11.300 ;
    END
  END t3
  PIN t4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.425 0.880 6.225 1.680 ;
    END
  END t4
  PIN t5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.175 10.500 6.975 11.300 ;
    END
  END t5
  PIN t6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.925 0.880 7.725 1.680 ;
    END
  END t6
  PIN t7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.675 10.500 8.475 11.300 ;
    END
  END t7
  PIN t8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.050 0.880 8.850 1.680 ;
    END
  END t8
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.400 11.350 0.560 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.300 11.620 11.350 11.780 ;
      RECT 0.400 0.400 0.560 11.780 ;
      RECT 0.400 1.680 2.580 1.940 ;
      RECT 0.400 10.240 2.580 10.500 ;
      RECT 1.570 1.680 1.830 1.940 ;
      RECT 1.570 10.240 1.830 10.500 ;
      RECT 2.320 1.680 2.580 1.940 ;
      RECT 2.320 10.240 2.580 10.500 ;
      RECT 2.800 0.880 3.600 1.680 ;
      RECT 3.070 1.680 3.330 1.940 ;
      RECT 3.070 10.240 3.330 10.500 ;
      RECT 3.070 10.240 4.080 10.500 ;
      RECT 3.175 10.500 3.975 11.300 ;
      RECT 3.820 1.680 4.080 1.940 ;
      RECT 3.820 1.680 4.830 1.940 ;
      RECT 3.820 10.240 4.080 10.500 ;
      RECT 3.925 0.880 4.725 1.680 ;
      RECT 4.570 1.680 4.830 1.940 ;
      RECT 4.570 10.240 4.830 10.500 ;
      RECT 4.570 10.240 5.580 10.500 ;
      RECT 4.675 10.500 5.475 11.300 ;
      RECT 5.320 1.680 5.580 1.940 ;
      RECT 5.320 1.680 6.330 1.940 ;
      RECT 5.320 10.240 5.580 10.500 ;
      RECT 5.425 0.880 6.225 1.680 ;
      RECT 6.070 1.680 6.330 1.940 ;
      RECT 6.070 10.240 6.330 10.500 ;
      RECT 6.070 10.240 7.080 10.500 ;
      RECT 6.175 10.500 6.975 11.300 ;
      RECT 6.820 1.680 7.080 1.940 ;
      RECT 6.820 1.680 7.830 1.940 ;
      RECT 6.820 10.240 7.080 10.500 ;
      RECT 6.925 0.880 7.725 1.680 ;
      RECT 7.570 1.680 7.830 1.940 ;
      RECT 7.570 10.240 7.830 10.500 ;
      RECT 7.570 10.240 8.580 10.500 ;
      RECT 7.675 10.500 8.475 11.300 ;
      RECT 8.050 0.880 8.850 1.680 ;
      RECT 8.320 1.680 8.580 1.940 ;
      RECT 8.320 10.240 8.580 10.500 ;
      RECT 9.070 1.680 9.330 1.940 ;
      RECT 9.070 1.680 11.250 1.940 ;
      RECT 9.070 10.240 9.330 10.500 ;
      RECT 9.070 10.240 11.250 10.500 ;
      RECT 9.820 1.680 10.080 1.940 ;
      RECT 9.820 10.240 10.080 10.500 ;
      RECT 11.090 0.400 11.250 11.780 ;
    LAYER Metal2 ;
      RECT 2.800 0.880 3.600 1.680 ;
      RECT 3.175 10.500 3.975 11.300 ;
      RECT 3.925 0.880 4.725 1.680 ;
      RECT 4.675 10.500 5.475 11.300 ;
      RECT 5.425 0.880 6.225 1.680 ;
      RECT 6.175 10.500 6.975 11.300 ;
      RECT 6.925 0.880 7.725 1.680 ;
      RECT 7.675 10.500 8.475 11.300 ;
      RECT 8.050 0.880 8.850 1.680 ;
  END
END resistor_string_w0p5_l8_u8_d2_m3

END LIBRARY
