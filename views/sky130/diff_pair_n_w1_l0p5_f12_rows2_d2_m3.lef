VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_n_w1_l0p5_f12_rows2_d2_m3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 14.370 BY 16.670 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.685 4.635 6.485 5.435 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 7.885 11.235 8.685 12.035 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.785 7.935 7.585 8.735 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.785 1.815 7.585 2.615 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.785 14.055 7.585 14.855 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.155 14.245 0.385 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.185 14.245 0.355 ;
      RECT 0.125 2.420 2.280 2.590 ;
      RECT 0.125 3.360 1.030 4.370 ;
      RECT 0.125 3.360 1.810 4.370 ;
      RECT 0.125 12.300 1.030 13.310 ;
      RECT 0.125 12.300 1.810 13.310 ;
      RECT 0.125 14.080 2.280 14.250 ;
      RECT 0.125 16.315 14.245 16.485 ;
      RECT 0.185 0.185 0.355 16.485 ;
      RECT 0.860 3.360 1.030 4.370 ;
      RECT 0.860 12.300 1.030 13.310 ;
      RECT 1.640 3.360 1.810 4.370 ;
      RECT 1.640 12.300 1.810 13.310 ;
      RECT 2.420 3.530 2.590 4.200 ;
      RECT 2.420 12.470 2.590 13.140 ;
      RECT 3.120 2.960 4.230 3.130 ;
      RECT 3.120 13.540 4.230 13.710 ;
      RECT 3.200 3.360 3.370 4.370 ;
      RECT 3.200 12.300 3.370 13.310 ;
      RECT 3.980 3.360 4.150 4.370 ;
      RECT 3.980 12.300 4.150 13.310 ;
      RECT 4.760 3.360 4.930 4.370 ;
      RECT 4.760 12.300 4.930 13.310 ;
      RECT 5.460 2.960 6.570 3.130 ;
      RECT 5.460 13.540 6.570 13.710 ;
      RECT 5.540 3.360 5.710 4.370 ;
      RECT 5.540 12.300 5.710 13.310 ;
      RECT 6.320 3.360 6.490 4.370 ;
      RECT 6.320 12.300 6.490 13.310 ;
      RECT 7.100 3.360 7.270 4.370 ;
      RECT 7.100 12.300 7.270 13.310 ;
      RECT 7.800 2.960 8.910 3.130 ;
      RECT 7.800 13.540 8.910 13.710 ;
      RECT 7.880 3.360 8.050 4.370 ;
      RECT 7.880 12.300 8.050 13.310 ;
      RECT 8.660 3.360 8.830 4.370 ;
      RECT 8.660 12.300 8.830 13.310 ;
      RECT 9.440 3.360 9.610 4.370 ;
      RECT 9.440 12.300 9.610 13.310 ;
      RECT 10.140 2.960 11.250 3.130 ;
      RECT 10.140 13.540 11.250 13.710 ;
      RECT 10.220 3.360 10.390 4.370 ;
      RECT 10.220 12.300 10.390 13.310 ;
      RECT 11.000 3.360 11.170 4.370 ;
      RECT 11.000 12.300 11.170 13.310 ;
      RECT 11.780 3.530 11.950 4.200 ;
      RECT 11.780 12.470 11.950 13.140 ;
      RECT 12.090 2.420 14.245 2.590 ;
      RECT 12.090 14.080 14.245 14.250 ;
      RECT 12.560 3.360 12.730 4.370 ;
      RECT 12.560 3.360 14.245 4.370 ;
      RECT 12.560 12.300 12.730 13.310 ;
      RECT 12.560 12.300 14.245 13.310 ;
      RECT 13.340 3.360 13.510 4.370 ;
      RECT 13.340 3.360 14.245 4.370 ;
      RECT 13.340 12.300 13.510 13.310 ;
      RECT 13.340 12.300 14.245 13.310 ;
      RECT 14.015 0.185 14.185 16.485 ;
    LAYER met1 ;
      RECT 0.125 16.285 14.245 16.515 ;
      RECT 0.155 0.185 0.385 16.485 ;
      RECT 2.375 3.720 2.635 7.665 ;
      RECT 2.375 9.005 2.635 12.950 ;
      RECT 3.120 2.915 4.230 3.175 ;
      RECT 3.120 13.495 4.230 13.755 ;
      RECT 3.155 3.540 3.415 7.665 ;
      RECT 3.155 9.005 3.415 13.130 ;
      RECT 3.545 0.685 3.805 3.175 ;
      RECT 3.545 13.495 3.805 15.985 ;
      RECT 3.935 3.540 4.195 7.665 ;
      RECT 3.935 9.005 4.195 13.130 ;
      RECT 4.715 3.540 4.975 7.665 ;
      RECT 4.715 9.005 4.975 13.130 ;
      RECT 5.460 2.915 6.570 3.175 ;
      RECT 5.460 13.495 6.570 13.755 ;
      RECT 5.495 3.540 5.755 7.665 ;
      RECT 5.495 9.005 5.755 13.130 ;
      RECT 5.885 0.685 6.145 3.175 ;
      RECT 5.885 13.495 6.145 15.985 ;
      RECT 6.275 3.540 6.535 7.665 ;
      RECT 6.275 9.005 6.535 13.130 ;
      RECT 7.055 3.540 7.315 7.665 ;
      RECT 7.055 9.005 7.315 13.130 ;
      RECT 7.800 2.915 8.910 3.175 ;
      RECT 7.800 13.495 8.910 13.755 ;
      RECT 7.835 3.540 8.095 7.665 ;
      RECT 7.835 9.005 8.095 13.130 ;
      RECT 8.225 0.685 8.485 3.175 ;
      RECT 8.225 13.495 8.485 15.985 ;
      RECT 8.615 3.540 8.875 7.665 ;
      RECT 8.615 9.005 8.875 13.130 ;
      RECT 9.395 3.540 9.655 7.665 ;
      RECT 9.395 9.005 9.655 13.130 ;
      RECT 10.140 2.915 11.250 3.175 ;
      RECT 10.140 13.495 11.250 13.755 ;
      RECT 10.175 3.540 10.435 7.665 ;
      RECT 10.175 9.005 10.435 13.130 ;
      RECT 10.565 0.685 10.825 3.175 ;
      RECT 10.565 13.495 10.825 15.985 ;
      RECT 10.955 3.540 11.215 7.665 ;
      RECT 10.955 9.005 11.215 13.130 ;
      RECT 11.735 3.720 11.995 7.665 ;
      RECT 11.735 9.005 11.995 12.950 ;
      RECT 13.985 0.185 14.215 16.485 ;
    LAYER met2 ;
      RECT 0.685 4.635 13.685 5.435 ;
      RECT 0.685 5.735 13.685 6.535 ;
      RECT 0.685 6.835 13.685 7.635 ;
      RECT 0.685 9.035 13.685 9.835 ;
      RECT 0.685 10.135 13.685 10.935 ;
      RECT 0.685 11.235 13.685 12.035 ;
      RECT 2.445 0.715 11.925 1.515 ;
      RECT 2.445 1.815 11.925 2.615 ;
      RECT 2.445 14.055 11.925 14.855 ;
      RECT 2.445 15.155 11.925 15.955 ;
      RECT 6.785 1.815 7.585 2.615 ;
      RECT 6.785 14.055 7.585 14.855 ;
    LAYER met3 ;
      RECT 2.445 1.815 3.245 15.955 ;
      RECT 5.685 4.635 6.485 9.835 ;
      RECT 6.785 5.735 7.585 10.935 ;
      RECT 7.885 6.835 8.685 12.035 ;
      RECT 11.125 0.715 11.925 14.855 ;
  END
END diff_pair_n_w1_l0p5_f12_rows2_d2_m3

END LIBRARY
