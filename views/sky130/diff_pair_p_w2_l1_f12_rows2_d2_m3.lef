VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_p_w2_l1_f12_rows2_d2_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 22.480 BY 18.780 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.740 5.690 10.540 6.490 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.940 12.290 12.740 13.090 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.840 8.990 11.640 9.790 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.840 1.870 11.640 2.670 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.840 16.110 11.640 16.910 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.210 22.300 0.440 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.240 22.300 0.410 ;
      RECT 0.180 2.475 3.085 2.645 ;
      RECT 0.180 3.405 1.085 5.435 ;
      RECT 0.180 3.405 2.365 5.435 ;
      RECT 0.180 13.345 1.085 15.375 ;
      RECT 0.180 13.345 2.365 15.375 ;
      RECT 0.180 16.135 3.085 16.305 ;
      RECT 0.180 18.370 22.300 18.540 ;
      RECT 0.240 0.240 0.410 18.540 ;
      RECT 0.915 3.405 1.085 5.435 ;
      RECT 0.915 13.345 1.085 15.375 ;
      RECT 2.195 3.405 2.365 5.435 ;
      RECT 2.195 13.345 2.365 15.375 ;
      RECT 3.475 3.915 3.645 4.925 ;
      RECT 3.475 13.855 3.645 14.865 ;
      RECT 4.675 3.015 6.285 3.185 ;
      RECT 4.675 15.595 6.285 15.765 ;
      RECT 4.755 3.405 4.925 5.435 ;
      RECT 4.755 13.345 4.925 15.375 ;
      RECT 6.035 3.405 6.205 5.435 ;
      RECT 6.035 13.345 6.205 15.375 ;
      RECT 7.315 3.405 7.485 5.435 ;
      RECT 7.315 13.345 7.485 15.375 ;
      RECT 8.515 3.015 10.125 3.185 ;
      RECT 8.515 15.595 10.125 15.765 ;
      RECT 8.595 3.405 8.765 5.435 ;
      RECT 8.595 13.345 8.765 15.375 ;
      RECT 9.875 3.405 10.045 5.435 ;
      RECT 9.875 13.345 10.045 15.375 ;
      RECT 11.155 3.405 11.325 5.435 ;
      RECT 11.155 13.345 11.325 15.375 ;
      RECT 12.355 3.015 13.965 3.185 ;
      RECT 12.355 15.595 13.965 15.765 ;
      RECT 12.435 3.405 12.605 5.435 ;
      RECT 12.435 13.345 12.605 15.375 ;
      RECT 13.715 3.405 13.885 5.435 ;
      RECT 13.715 13.345 13.885 15.375 ;
      RECT 14.995 3.405 15.165 5.435 ;
      RECT 14.995 13.345 15.165 15.375 ;
      RECT 16.195 3.015 17.805 3.185 ;
      RECT 16.195 15.595 17.805 15.765 ;
      RECT 16.275 3.405 16.445 5.435 ;
      RECT 16.275 13.345 16.445 15.375 ;
      RECT 17.555 3.405 17.725 5.435 ;
      RECT 17.555 13.345 17.725 15.375 ;
      RECT 18.835 3.915 19.005 4.925 ;
      RECT 18.835 13.855 19.005 14.865 ;
      RECT 19.395 2.475 22.300 2.645 ;
      RECT 19.395 16.135 22.300 16.305 ;
      RECT 20.115 3.405 20.285 5.435 ;
      RECT 20.115 3.405 22.300 5.435 ;
      RECT 20.115 13.345 20.285 15.375 ;
      RECT 20.115 13.345 22.300 15.375 ;
      RECT 21.395 3.405 21.565 5.435 ;
      RECT 21.395 3.405 22.300 5.435 ;
      RECT 21.395 13.345 21.565 15.375 ;
      RECT 21.395 13.345 22.300 15.375 ;
      RECT 22.070 0.240 22.240 18.540 ;
    LAYER met1 ;
      RECT 0.180 18.340 22.300 18.570 ;
      RECT 0.210 0.240 0.440 18.540 ;
      RECT 3.430 4.095 3.690 8.720 ;
      RECT 3.430 10.060 3.690 14.685 ;
      RECT 4.675 2.970 6.285 3.230 ;
      RECT 4.675 15.550 6.285 15.810 ;
      RECT 4.710 3.555 4.970 8.720 ;
      RECT 4.710 10.060 4.970 15.225 ;
      RECT 5.350 0.740 5.610 3.230 ;
      RECT 5.350 15.550 5.610 18.040 ;
      RECT 5.990 3.555 6.250 8.720 ;
      RECT 5.990 10.060 6.250 15.225 ;
      RECT 7.270 3.555 7.530 8.720 ;
      RECT 7.270 10.060 7.530 15.225 ;
      RECT 8.515 2.970 10.125 3.230 ;
      RECT 8.515 15.550 10.125 15.810 ;
      RECT 8.550 3.555 8.810 8.720 ;
      RECT 8.550 10.060 8.810 15.225 ;
      RECT 9.190 0.740 9.450 3.230 ;
      RECT 9.190 15.550 9.450 18.040 ;
      RECT 9.830 3.555 10.090 8.720 ;
      RECT 9.830 10.060 10.090 15.225 ;
      RECT 11.110 3.555 11.370 8.720 ;
      RECT 11.110 10.060 11.370 15.225 ;
      RECT 12.355 2.970 13.965 3.230 ;
      RECT 12.355 15.550 13.965 15.810 ;
      RECT 12.390 3.555 12.650 8.720 ;
      RECT 12.390 10.060 12.650 15.225 ;
      RECT 13.030 0.740 13.290 3.230 ;
      RECT 13.030 15.550 13.290 18.040 ;
      RECT 13.670 3.555 13.930 8.720 ;
      RECT 13.670 10.060 13.930 15.225 ;
      RECT 14.950 3.555 15.210 8.720 ;
      RECT 14.950 10.060 15.210 15.225 ;
      RECT 16.195 2.970 17.805 3.230 ;
      RECT 16.195 15.550 17.805 15.810 ;
      RECT 16.230 3.555 16.490 8.720 ;
      RECT 16.230 10.060 16.490 15.225 ;
      RECT 16.870 0.740 17.130 3.230 ;
      RECT 16.870 15.550 17.130 18.040 ;
      RECT 17.510 3.555 17.770 8.720 ;
      RECT 17.510 10.060 17.770 15.225 ;
      RECT 18.790 4.095 19.050 8.720 ;
      RECT 18.790 10.060 19.050 14.685 ;
      RECT 22.040 0.240 22.270 18.540 ;
    LAYER met2 ;
      RECT 0.740 5.690 21.740 6.490 ;
      RECT 0.740 6.790 21.740 7.590 ;
      RECT 0.740 7.890 21.740 8.690 ;
      RECT 0.740 10.090 21.740 10.890 ;
      RECT 0.740 11.190 21.740 11.990 ;
      RECT 0.740 12.290 21.740 13.090 ;
      RECT 4.250 0.770 18.230 1.570 ;
      RECT 4.250 1.870 18.230 2.670 ;
      RECT 4.250 16.110 18.230 16.910 ;
      RECT 4.250 17.210 18.230 18.010 ;
      RECT 10.840 1.870 11.640 2.670 ;
      RECT 10.840 16.110 11.640 16.910 ;
    LAYER met3 ;
      RECT 4.250 1.870 5.050 18.010 ;
      RECT 9.740 5.690 10.540 10.890 ;
      RECT 10.840 6.790 11.640 11.990 ;
      RECT 11.940 7.890 12.740 13.090 ;
      RECT 17.430 0.770 18.230 16.910 ;
  END
END diff_pair_p_w2_l1_f12_rows2_d2_m3

END LIBRARY
