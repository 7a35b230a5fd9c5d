VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_1to1_w5p975_l5p975_d2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 55.590 BY 52.840 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 16.185 0.370 16.925 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 55.220 16.185 55.590 16.925 ;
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
      RECT 0.000 16.185 0.370 35.485 ;
      RECT 0.000 16.925 20.500 17.295 ;
      RECT 0.000 35.115 20.500 35.485 ;
      RECT 20.180 16.925 20.500 18.680 ;
      RECT 20.180 33.730 20.500 35.485 ;
      RECT 35.090 16.925 35.410 19.190 ;
      RECT 35.090 16.925 55.590 17.295 ;
      RECT 35.090 33.220 35.410 35.485 ;
      RECT 35.090 35.115 55.590 35.485 ;
      RECT 55.220 16.185 55.590 35.485 ;
    LAYER met2 ;
      RECT 20.180 18.310 34.650 18.680 ;
      RECT 20.180 33.730 34.650 34.100 ;
      RECT 20.940 18.820 35.410 19.190 ;
      RECT 20.940 33.220 35.410 33.590 ;
    LAYER met3 ;
      RECT 5.170 19.350 11.855 25.605 ;
      RECT 5.170 26.805 11.855 33.060 ;
      RECT 5.600 0.000 11.855 6.685 ;
      RECT 5.600 7.885 11.855 14.570 ;
      RECT 5.600 38.270 11.855 44.955 ;
      RECT 5.600 46.155 11.855 52.840 ;
      RECT 13.055 19.350 19.740 25.605 ;
      RECT 13.055 26.805 19.740 33.060 ;
      RECT 13.485 0.000 19.740 6.685 ;
      RECT 13.485 7.885 19.740 14.570 ;
      RECT 13.485 38.270 19.740 44.955 ;
      RECT 13.485 46.155 19.740 52.840 ;
      RECT 20.940 0.000 27.195 6.685 ;
      RECT 20.940 7.885 27.195 14.570 ;
      RECT 20.940 15.910 27.195 25.605 ;
      RECT 20.940 26.805 27.195 36.500 ;
      RECT 20.940 38.270 27.195 44.955 ;
      RECT 20.940 46.155 27.195 52.840 ;
      RECT 28.395 0.000 34.650 6.685 ;
      RECT 28.395 7.885 34.650 14.570 ;
      RECT 28.395 15.910 34.650 25.605 ;
      RECT 28.395 26.805 34.650 36.500 ;
      RECT 28.395 38.270 34.650 44.955 ;
      RECT 28.395 46.155 34.650 52.840 ;
      RECT 35.850 0.000 42.105 6.685 ;
      RECT 35.850 7.885 42.105 14.570 ;
      RECT 35.850 19.350 42.535 25.605 ;
      RECT 35.850 26.805 42.535 33.060 ;
      RECT 35.850 38.270 42.105 44.955 ;
      RECT 35.850 46.155 42.105 52.840 ;
      RECT 43.735 0.000 49.990 6.685 ;
      RECT 43.735 7.885 49.990 14.570 ;
      RECT 43.735 19.350 50.420 25.605 ;
      RECT 43.735 26.805 50.420 33.060 ;
      RECT 43.735 38.270 49.990 44.955 ;
      RECT 43.735 46.155 49.990 52.840 ;
    LAYER met4 ;
      RECT 5.195 19.425 11.715 25.530 ;
      RECT 5.195 26.880 11.715 32.985 ;
      RECT 5.675 0.025 11.780 6.545 ;
      RECT 5.675 7.910 11.780 14.430 ;
      RECT 5.675 38.410 11.780 44.930 ;
      RECT 5.675 46.295 11.780 52.815 ;
      RECT 5.740 0.570 11.715 6.545 ;
      RECT 5.740 8.455 11.715 14.430 ;
      RECT 5.740 19.490 11.715 25.465 ;
      RECT 5.740 26.945 11.715 32.920 ;
      RECT 5.740 38.410 11.715 44.385 ;
      RECT 5.740 46.295 11.715 52.270 ;
      RECT 7.980 6.545 9.470 8.455 ;
      RECT 7.980 25.465 9.470 26.945 ;
      RECT 7.980 44.385 9.470 46.295 ;
      RECT 11.715 2.810 13.625 4.300 ;
      RECT 11.715 10.695 13.625 12.185 ;
      RECT 11.715 21.730 13.625 23.220 ;
      RECT 11.715 29.185 13.625 30.675 ;
      RECT 11.715 40.650 13.625 42.140 ;
      RECT 11.715 48.535 13.625 50.025 ;
      RECT 13.080 19.425 19.600 25.530 ;
      RECT 13.080 26.880 19.600 32.985 ;
      RECT 13.560 0.025 19.665 6.545 ;
      RECT 13.560 7.910 19.665 14.430 ;
      RECT 13.560 38.410 19.665 44.930 ;
      RECT 13.560 46.295 19.665 52.815 ;
      RECT 13.625 0.570 19.600 6.545 ;
      RECT 13.625 8.455 19.600 14.430 ;
      RECT 13.625 19.490 19.600 25.465 ;
      RECT 13.625 26.945 19.600 32.920 ;
      RECT 13.625 38.410 19.600 44.385 ;
      RECT 13.625 46.295 19.600 52.270 ;
      RECT 15.865 6.545 17.355 8.455 ;
      RECT 15.865 25.465 17.355 26.945 ;
      RECT 15.865 44.385 17.355 46.295 ;
      RECT 19.600 2.810 21.080 4.300 ;
      RECT 19.600 10.695 21.080 12.185 ;
      RECT 19.600 21.730 21.080 23.220 ;
      RECT 19.600 29.185 21.080 30.675 ;
      RECT 19.600 40.650 21.080 42.140 ;
      RECT 19.600 48.535 21.080 50.025 ;
      RECT 21.015 0.025 27.120 6.545 ;
      RECT 21.015 7.910 27.120 14.430 ;
      RECT 21.015 38.410 27.120 44.930 ;
      RECT 21.015 46.295 27.120 52.815 ;
      RECT 21.080 0.570 27.055 6.545 ;
      RECT 21.080 8.455 27.055 14.430 ;
      RECT 21.080 19.490 27.055 25.465 ;
      RECT 21.080 26.945 27.055 32.920 ;
      RECT 21.080 38.410 27.055 44.385 ;
      RECT 21.080 46.295 27.055 52.270 ;
      RECT 23.320 6.545 24.810 8.455 ;
      RECT 23.320 14.430 24.810 19.490 ;
      RECT 23.320 25.465 24.810 26.945 ;
      RECT 23.320 32.920 24.810 38.410 ;
      RECT 23.320 44.385 24.810 46.295 ;
      RECT 27.055 2.810 28.535 4.300 ;
      RECT 27.055 10.695 28.535 12.185 ;
      RECT 27.055 21.730 28.535 23.220 ;
      RECT 27.055 29.185 28.535 30.675 ;
      RECT 27.055 40.650 28.535 42.140 ;
      RECT 27.055 48.535 28.535 50.025 ;
      RECT 28.470 0.025 34.575 6.545 ;
      RECT 28.470 7.910 34.575 14.430 ;
      RECT 28.470 38.410 34.575 44.930 ;
      RECT 28.470 46.295 34.575 52.815 ;
      RECT 28.535 0.570 34.510 6.545 ;
      RECT 28.535 8.455 34.510 14.430 ;
      RECT 28.535 19.490 34.510 25.465 ;
      RECT 28.535 26.945 34.510 32.920 ;
      RECT 28.535 38.410 34.510 44.385 ;
      RECT 28.535 46.295 34.510 52.270 ;
      RECT 30.775 6.545 32.265 8.455 ;
      RECT 30.775 14.430 32.265 19.490 ;
      RECT 30.775 25.465 32.265 26.945 ;
      RECT 30.775 32.920 32.265 38.410 ;
      RECT 30.775 44.385 32.265 46.295 ;
      RECT 34.510 2.810 35.990 4.300 ;
      RECT 34.510 10.695 35.990 12.185 ;
      RECT 34.510 21.730 35.990 23.220 ;
      RECT 34.510 29.185 35.990 30.675 ;
      RECT 34.510 40.650 35.990 42.140 ;
      RECT 34.510 48.535 35.990 50.025 ;
      RECT 35.925 0.025 42.030 6.545 ;
      RECT 35.925 7.910 42.030 14.430 ;
      RECT 35.925 38.410 42.030 44.930 ;
      RECT 35.925 46.295 42.030 52.815 ;
      RECT 35.990 0.570 41.965 6.545 ;
      RECT 35.990 8.455 41.965 14.430 ;
      RECT 35.990 19.425 42.510 25.530 ;
      RECT 35.990 19.490 41.965 25.465 ;
      RECT 35.990 26.880 42.510 32.985 ;
      RECT 35.990 26.945 41.965 32.920 ;
      RECT 35.990 38.410 41.965 44.385 ;
      RECT 35.990 46.295 41.965 52.270 ;
      RECT 38.230 6.545 39.720 8.455 ;
      RECT 38.230 25.465 39.720 26.945 ;
      RECT 38.230 44.385 39.720 46.295 ;
      RECT 41.965 2.810 43.875 4.300 ;
      RECT 41.965 10.695 43.875 12.185 ;
      RECT 41.965 21.730 43.875 23.220 ;
      RECT 41.965 29.185 43.875 30.675 ;
      RECT 41.965 40.650 43.875 42.140 ;
      RECT 41.965 48.535 43.875 50.025 ;
      RECT 43.810 0.025 49.915 6.545 ;
      RECT 43.810 7.910 49.915 14.430 ;
      RECT 43.810 38.410 49.915 44.930 ;
      RECT 43.810 46.295 49.915 52.815 ;
      RECT 43.875 0.570 49.850 6.545 ;
      RECT 43.875 8.455 49.850 14.430 ;
      RECT 43.875 19.425 50.395 25.530 ;
      RECT 43.875 19.490 49.850 25.465 ;
      RECT 43.875 26.880 50.395 32.985 ;
      RECT 43.875 26.945 49.850 32.920 ;
      RECT 43.875 38.410 49.850 44.385 ;
      RECT 43.875 46.295 49.850 52.270 ;
      RECT 46.115 6.545 47.605 8.455 ;
      RECT 46.115 25.465 47.605 26.945 ;
      RECT 46.115 44.385 47.605 46.295 ;
  END
END cap_array_1to1_w5p975_l5p975_d2

END LIBRARY
