VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_1to1_w5p975_l5p975_d1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 39.820 BY 37.070 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 8.300 0.370 9.040 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 39.450 8.300 39.820 9.040 ;
    END
  END b
  PIN common
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 5.880 0.710 11.575 6.405 ;
    END
  END common
  OBS
    LAYER met1 ;
      RECT 0.000 8.300 0.370 27.600 ;
      RECT 0.000 9.040 12.615 9.410 ;
      RECT 0.000 27.230 12.615 27.600 ;
      RECT 12.295 9.040 12.615 10.795 ;
      RECT 12.295 25.845 12.615 27.600 ;
      RECT 27.205 9.040 27.525 11.305 ;
      RECT 27.205 9.040 39.820 9.410 ;
      RECT 27.205 25.335 27.525 27.600 ;
      RECT 27.205 27.230 39.820 27.600 ;
      RECT 39.450 8.300 39.820 27.600 ;
    LAYER met2 ;
      RECT 12.295 10.425 26.765 10.795 ;
      RECT 12.295 25.845 26.765 26.215 ;
      RECT 13.055 10.935 27.525 11.305 ;
      RECT 13.055 25.335 27.525 25.705 ;
    LAYER met3 ;
      RECT 5.170 11.465 11.855 17.720 ;
      RECT 5.170 18.920 11.855 25.175 ;
      RECT 5.600 0.000 11.855 6.685 ;
      RECT 5.600 30.385 11.855 37.070 ;
      RECT 13.055 0.000 19.310 6.685 ;
      RECT 13.055 8.025 19.310 17.720 ;
      RECT 13.055 18.920 19.310 28.615 ;
      RECT 13.055 30.385 19.310 37.070 ;
      RECT 20.510 0.000 26.765 6.685 ;
      RECT 20.510 8.025 26.765 17.720 ;
      RECT 20.510 18.920 26.765 28.615 ;
      RECT 20.510 30.385 26.765 37.070 ;
      RECT 27.965 0.000 34.220 6.685 ;
      RECT 27.965 11.465 34.650 17.720 ;
      RECT 27.965 18.920 34.650 25.175 ;
      RECT 27.965 30.385 34.220 37.070 ;
    LAYER met4 ;
      RECT 5.195 11.540 11.715 17.645 ;
      RECT 5.195 18.995 11.715 25.100 ;
      RECT 5.675 0.025 11.780 6.545 ;
      RECT 5.675 30.525 11.780 37.045 ;
      RECT 5.740 0.570 11.715 6.545 ;
      RECT 5.740 11.605 11.715 17.580 ;
      RECT 5.740 19.060 11.715 25.035 ;
      RECT 5.740 30.525 11.715 36.500 ;
      RECT 7.980 17.580 9.470 19.060 ;
      RECT 11.715 2.810 13.195 4.300 ;
      RECT 11.715 13.845 13.195 15.335 ;
      RECT 11.715 21.300 13.195 22.790 ;
      RECT 11.715 32.765 13.195 34.255 ;
      RECT 13.130 0.025 19.235 6.545 ;
      RECT 13.130 30.525 19.235 37.045 ;
      RECT 13.195 0.570 19.170 6.545 ;
      RECT 13.195 11.605 19.170 17.580 ;
      RECT 13.195 19.060 19.170 25.035 ;
      RECT 13.195 30.525 19.170 36.500 ;
      RECT 15.435 6.545 16.925 11.605 ;
      RECT 15.435 17.580 16.925 19.060 ;
      RECT 15.435 25.035 16.925 30.525 ;
      RECT 19.170 2.810 20.650 4.300 ;
      RECT 19.170 13.845 20.650 15.335 ;
      RECT 19.170 21.300 20.650 22.790 ;
      RECT 19.170 32.765 20.650 34.255 ;
      RECT 20.585 0.025 26.690 6.545 ;
      RECT 20.585 30.525 26.690 37.045 ;
      RECT 20.650 0.570 26.625 6.545 ;
      RECT 20.650 11.605 26.625 17.580 ;
      RECT 20.650 19.060 26.625 25.035 ;
      RECT 20.650 30.525 26.625 36.500 ;
      RECT 22.890 6.545 24.380 11.605 ;
      RECT 22.890 17.580 24.380 19.060 ;
      RECT 22.890 25.035 24.380 30.525 ;
      RECT 26.625 2.810 28.105 4.300 ;
      RECT 26.625 13.845 28.105 15.335 ;
      RECT 26.625 21.300 28.105 22.790 ;
      RECT 26.625 32.765 28.105 34.255 ;
      RECT 28.040 0.025 34.145 6.545 ;
      RECT 28.040 30.525 34.145 37.045 ;
      RECT 28.105 0.570 34.080 6.545 ;
      RECT 28.105 11.540 34.625 17.645 ;
      RECT 28.105 11.605 34.080 17.580 ;
      RECT 28.105 18.995 34.625 25.100 ;
      RECT 28.105 19.060 34.080 25.035 ;
      RECT 28.105 30.525 34.080 36.500 ;
      RECT 30.345 17.580 31.835 19.060 ;
  END
END cap_array_1to1_w5p975_l5p975_d1

END LIBRARY
