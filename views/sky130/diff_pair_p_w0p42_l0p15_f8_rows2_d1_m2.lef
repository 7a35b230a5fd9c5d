VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_p_w0p42_l0p15_f8_rows2_d1_m2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 6.300 BY 10.720 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.100 3.190 2.600 3.690 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.700 7.030 4.200 7.530 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.900 5.110 3.400 5.610 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.900 1.410 3.400 1.910 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.900 8.810 3.400 9.310 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.210 6.120 0.440 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.240 6.120 0.410 ;
      RECT 0.180 1.555 1.380 1.725 ;
      RECT 0.180 2.545 1.085 2.875 ;
      RECT 0.180 7.845 1.085 8.175 ;
      RECT 0.180 8.995 1.380 9.165 ;
      RECT 0.180 10.310 6.120 10.480 ;
      RECT 0.240 0.240 0.410 10.480 ;
      RECT 0.915 2.545 1.085 2.875 ;
      RECT 0.915 7.845 1.085 8.175 ;
      RECT 1.345 2.545 1.515 2.875 ;
      RECT 1.345 7.845 1.515 8.175 ;
      RECT 1.695 2.095 2.025 2.265 ;
      RECT 1.695 8.455 2.025 8.625 ;
      RECT 1.775 2.545 1.945 2.875 ;
      RECT 1.775 7.845 1.945 8.175 ;
      RECT 2.205 2.545 2.375 2.875 ;
      RECT 2.205 7.845 2.375 8.175 ;
      RECT 2.555 2.095 2.885 2.265 ;
      RECT 2.555 8.455 2.885 8.625 ;
      RECT 2.635 2.545 2.805 2.875 ;
      RECT 2.635 7.845 2.805 8.175 ;
      RECT 3.065 2.545 3.235 2.875 ;
      RECT 3.065 7.845 3.235 8.175 ;
      RECT 3.415 2.095 3.745 2.265 ;
      RECT 3.415 8.455 3.745 8.625 ;
      RECT 3.495 2.545 3.665 2.875 ;
      RECT 3.495 7.845 3.665 8.175 ;
      RECT 3.925 2.545 4.095 2.875 ;
      RECT 3.925 7.845 4.095 8.175 ;
      RECT 4.275 2.095 4.605 2.265 ;
      RECT 4.275 8.455 4.605 8.625 ;
      RECT 4.355 2.545 4.525 2.875 ;
      RECT 4.355 7.845 4.525 8.175 ;
      RECT 4.785 2.545 4.955 2.875 ;
      RECT 4.785 7.845 4.955 8.175 ;
      RECT 4.920 1.555 6.120 1.725 ;
      RECT 4.920 8.995 6.120 9.165 ;
      RECT 5.215 2.545 5.385 2.875 ;
      RECT 5.215 2.545 6.120 2.875 ;
      RECT 5.215 7.845 5.385 8.175 ;
      RECT 5.215 7.845 6.120 8.175 ;
      RECT 5.890 0.240 6.060 10.480 ;
    LAYER met1 ;
      RECT 0.180 10.280 6.120 10.510 ;
      RECT 0.210 0.240 0.440 10.480 ;
      RECT 1.300 2.565 1.560 5.000 ;
      RECT 1.300 5.720 1.560 8.155 ;
      RECT 1.695 2.050 2.025 2.310 ;
      RECT 1.695 8.410 2.025 8.670 ;
      RECT 1.730 0.740 1.990 2.310 ;
      RECT 1.730 2.565 1.990 5.000 ;
      RECT 1.730 5.720 1.990 8.155 ;
      RECT 1.730 8.410 1.990 9.980 ;
      RECT 2.160 2.565 2.420 5.000 ;
      RECT 2.160 5.720 2.420 8.155 ;
      RECT 2.555 2.050 2.885 2.310 ;
      RECT 2.555 8.410 2.885 8.670 ;
      RECT 2.590 0.740 2.850 2.310 ;
      RECT 2.590 2.565 2.850 5.000 ;
      RECT 2.590 5.720 2.850 8.155 ;
      RECT 2.590 8.410 2.850 9.980 ;
      RECT 3.020 2.565 3.280 5.000 ;
      RECT 3.020 5.720 3.280 8.155 ;
      RECT 3.415 2.050 3.745 2.310 ;
      RECT 3.415 8.410 3.745 8.670 ;
      RECT 3.450 0.740 3.710 2.310 ;
      RECT 3.450 2.565 3.710 5.000 ;
      RECT 3.450 5.720 3.710 8.155 ;
      RECT 3.450 8.410 3.710 9.980 ;
      RECT 3.880 2.565 4.140 5.000 ;
      RECT 3.880 5.720 4.140 8.155 ;
      RECT 4.275 2.050 4.605 2.310 ;
      RECT 4.275 8.410 4.605 8.670 ;
      RECT 4.310 0.740 4.570 2.310 ;
      RECT 4.310 2.565 4.570 5.000 ;
      RECT 4.310 5.720 4.570 8.155 ;
      RECT 4.310 8.410 4.570 9.980 ;
      RECT 4.740 2.565 5.000 5.000 ;
      RECT 4.740 5.720 5.000 8.155 ;
      RECT 5.860 0.240 6.090 10.480 ;
    LAYER met2 ;
      RECT 0.740 3.190 5.560 3.690 ;
      RECT 0.740 3.830 5.560 4.330 ;
      RECT 0.740 4.470 5.560 4.970 ;
      RECT 0.740 5.750 5.560 6.250 ;
      RECT 0.740 6.390 5.560 6.890 ;
      RECT 0.740 7.030 5.560 7.530 ;
      RECT 0.930 0.770 5.370 1.270 ;
      RECT 0.930 1.410 5.370 1.910 ;
      RECT 0.930 8.810 5.370 9.310 ;
      RECT 0.930 9.450 5.370 9.950 ;
    LAYER met3 ;
      RECT 0.930 1.410 1.430 9.950 ;
      RECT 2.100 3.190 2.600 6.250 ;
      RECT 2.900 3.830 3.400 6.890 ;
      RECT 3.700 4.470 4.200 7.530 ;
      RECT 4.870 0.770 5.370 9.310 ;
  END
END diff_pair_p_w0p42_l0p15_f8_rows2_d1_m2

END LIBRARY
