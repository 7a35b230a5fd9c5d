VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_1to3_w1_l1_d2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 30.700 BY 22.990 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 6.235 0.370 6.975 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 30.330 6.235 30.700 6.975 ;
    END
  END b
  PIN common
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 5.880 0.710 6.600 1.430 ;
    END
  END common
  OBS
    LAYER met1 ;
      RECT 0.000 6.235 0.370 15.585 ;
      RECT 0.000 6.975 10.550 7.345 ;
      RECT 0.000 15.215 10.550 15.585 ;
      RECT 10.230 6.975 10.550 8.730 ;
      RECT 10.230 13.830 10.550 15.585 ;
      RECT 20.150 6.975 20.470 9.240 ;
      RECT 20.150 6.975 30.700 7.345 ;
      RECT 20.150 13.320 20.470 15.585 ;
      RECT 20.150 15.215 30.700 15.585 ;
      RECT 30.330 6.235 30.700 15.585 ;
    LAYER met2 ;
      RECT 10.230 8.360 19.710 8.730 ;
      RECT 10.230 13.830 19.710 14.200 ;
      RECT 10.990 8.870 20.470 9.240 ;
      RECT 10.990 13.320 20.470 13.690 ;
    LAYER met3 ;
      RECT 5.170 9.400 6.880 10.680 ;
      RECT 5.170 11.880 6.880 13.160 ;
      RECT 5.600 0.000 6.880 1.710 ;
      RECT 5.600 2.910 6.880 4.620 ;
      RECT 5.600 18.370 6.880 20.080 ;
      RECT 5.600 21.280 6.880 22.990 ;
      RECT 8.080 9.400 9.790 10.680 ;
      RECT 8.080 11.880 9.790 13.160 ;
      RECT 8.510 0.000 9.790 1.710 ;
      RECT 8.510 2.910 9.790 4.620 ;
      RECT 8.510 18.370 9.790 20.080 ;
      RECT 8.510 21.280 9.790 22.990 ;
      RECT 10.990 0.000 12.270 1.710 ;
      RECT 10.990 2.910 12.270 4.620 ;
      RECT 10.990 5.960 12.270 10.680 ;
      RECT 10.990 11.880 12.270 16.600 ;
      RECT 10.990 18.370 12.270 20.080 ;
      RECT 10.990 21.280 12.270 22.990 ;
      RECT 13.470 0.000 14.750 1.710 ;
      RECT 13.470 2.910 14.750 4.620 ;
      RECT 13.470 5.960 14.750 10.680 ;
      RECT 13.470 11.880 14.750 16.600 ;
      RECT 13.470 18.370 14.750 20.080 ;
      RECT 13.470 21.280 14.750 22.990 ;
      RECT 15.950 0.000 17.230 1.710 ;
      RECT 15.950 2.910 17.230 4.620 ;
      RECT 15.950 5.960 17.230 10.680 ;
      RECT 15.950 11.880 17.230 16.600 ;
      RECT 15.950 18.370 17.230 20.080 ;
      RECT 15.950 21.280 17.230 22.990 ;
      RECT 18.430 0.000 19.710 1.710 ;
      RECT 18.430 2.910 19.710 4.620 ;
      RECT 18.430 5.960 19.710 10.680 ;
      RECT 18.430 11.880 19.710 16.600 ;
      RECT 18.430 18.370 19.710 20.080 ;
      RECT 18.430 21.280 19.710 22.990 ;
      RECT 20.910 0.000 22.190 1.710 ;
      RECT 20.910 2.910 22.190 4.620 ;
      RECT 20.910 9.400 22.620 10.680 ;
      RECT 20.910 11.880 22.620 13.160 ;
      RECT 20.910 18.370 22.190 20.080 ;
      RECT 20.910 21.280 22.190 22.990 ;
      RECT 23.820 0.000 25.100 1.710 ;
      RECT 23.820 2.910 25.100 4.620 ;
      RECT 23.820 9.400 25.530 10.680 ;
      RECT 23.820 11.880 25.530 13.160 ;
      RECT 23.820 18.370 25.100 20.080 ;
      RECT 23.820 21.280 25.100 22.990 ;
    LAYER met4 ;
      RECT 5.195 9.475 6.740 10.605 ;
      RECT 5.195 11.955 6.740 13.085 ;
      RECT 5.675 0.025 6.805 1.570 ;
      RECT 5.675 2.935 6.805 4.480 ;
      RECT 5.675 18.510 6.805 20.055 ;
      RECT 5.675 21.420 6.805 22.965 ;
      RECT 5.740 0.570 6.740 1.570 ;
      RECT 5.740 3.480 6.740 4.480 ;
      RECT 5.740 9.540 6.740 10.540 ;
      RECT 5.740 12.020 6.740 13.020 ;
      RECT 5.740 18.510 6.740 19.510 ;
      RECT 5.740 21.420 6.740 22.420 ;
      RECT 6.090 1.570 6.390 3.480 ;
      RECT 6.090 10.540 6.390 12.020 ;
      RECT 6.090 19.510 6.390 21.420 ;
      RECT 6.740 0.920 8.650 1.220 ;
      RECT 6.740 3.830 8.650 4.130 ;
      RECT 6.740 9.890 8.650 10.190 ;
      RECT 6.740 12.370 8.650 12.670 ;
      RECT 6.740 18.860 8.650 19.160 ;
      RECT 6.740 21.770 8.650 22.070 ;
      RECT 8.105 9.475 9.650 10.605 ;
      RECT 8.105 11.955 9.650 13.085 ;
      RECT 8.585 0.025 9.715 1.570 ;
      RECT 8.585 2.935 9.715 4.480 ;
      RECT 8.585 18.510 9.715 20.055 ;
      RECT 8.585 21.420 9.715 22.965 ;
      RECT 8.650 0.570 9.650 1.570 ;
      RECT 8.650 3.480 9.650 4.480 ;
      RECT 8.650 9.540 9.650 10.540 ;
      RECT 8.650 12.020 9.650 13.020 ;
      RECT 8.650 18.510 9.650 19.510 ;
      RECT 8.650 21.420 9.650 22.420 ;
      RECT 9.000 1.570 9.300 3.480 ;
      RECT 9.000 10.540 9.300 12.020 ;
      RECT 9.000 19.510 9.300 21.420 ;
      RECT 9.650 0.920 11.130 1.220 ;
      RECT 9.650 3.830 11.130 4.130 ;
      RECT 9.650 9.890 11.130 10.190 ;
      RECT 9.650 12.370 11.130 12.670 ;
      RECT 9.650 18.860 11.130 19.160 ;
      RECT 9.650 21.770 11.130 22.070 ;
      RECT 11.065 0.025 12.195 1.570 ;
      RECT 11.065 2.935 12.195 4.480 ;
      RECT 11.065 18.510 12.195 20.055 ;
      RECT 11.065 21.420 12.195 22.965 ;
      RECT 11.130 0.570 12.130 1.570 ;
      RECT 11.130 3.480 12.130 4.480 ;
      RECT 11.130 9.540 12.130 10.540 ;
      RECT 11.130 12.020 12.130 13.020 ;
      RECT 11.130 18.510 12.130 19.510 ;
      RECT 11.130 21.420 12.130 22.420 ;
      RECT 11.480 1.570 11.780 3.480 ;
      RECT 11.480 4.480 11.780 9.540 ;
      RECT 11.480 10.540 11.780 12.020 ;
      RECT 11.480 13.020 11.780 18.510 ;
      RECT 11.480 19.510 11.780 21.420 ;
      RECT 12.130 0.920 13.610 1.220 ;
      RECT 12.130 3.830 13.610 4.130 ;
      RECT 12.130 9.890 13.610 10.190 ;
      RECT 12.130 12.370 13.610 12.670 ;
      RECT 12.130 18.860 13.610 19.160 ;
      RECT 12.130 21.770 13.610 22.070 ;
      RECT 13.545 0.025 14.675 1.570 ;
      RECT 13.545 2.935 14.675 4.480 ;
      RECT 13.545 18.510 14.675 20.055 ;
      RECT 13.545 21.420 14.675 22.965 ;
      RECT 13.610 0.570 14.610 1.570 ;
      RECT 13.610 3.480 14.610 4.480 ;
      RECT 13.610 9.540 14.610 10.540 ;
      RECT 13.610 12.020 14.610 13.020 ;
      RECT 13.610 18.510 14.610 19.510 ;
      RECT 13.610 21.420 14.610 22.420 ;
      RECT 13.960 1.570 14.260 3.480 ;
      RECT 13.960 4.480 14.260 9.540 ;
      RECT 13.960 10.540 14.260 12.020 ;
      RECT 13.960 13.020 14.260 18.510 ;
      RECT 13.960 19.510 14.260 21.420 ;
      RECT 14.610 0.920 16.090 1.220 ;
      RECT 14.610 3.830 16.090 4.130 ;
      RECT 14.610 9.890 16.090 10.190 ;
      RECT 14.610 12.370 16.090 12.670 ;
      RECT 14.610 18.860 16.090 19.160 ;
      RECT 14.610 21.770 16.090 22.070 ;
      RECT 16.025 0.025 17.155 1.570 ;
      RECT 16.025 2.935 17.155 4.480 ;
      RECT 16.025 18.510 17.155 20.055 ;
      RECT 16.025 21.420 17.155 22.965 ;
      RECT 16.090 0.570 17.090 1.570 ;
      RECT 16.090 3.480 17.090 4.480 ;
      RECT 16.090 9.540 17.090 10.540 ;
      RECT 16.090 12.020 17.090 13.020 ;
      RECT 16.090 18.510 17.090 19.510 ;
      RECT 16.090 21.420 17.090 22.420 ;
      RECT 16.440 1.570 16.740 3.480 ;
      RECT 16.440 4.480 16.740 9.540 ;
      RECT 16.440 10.540 16.740 12.020 ;
      RECT 16.440 13.020 16.740 18.510 ;
      RECT 16.440 19.510 16.740 21.420 ;
      RECT 17.090 0.920 18.570 1.220 ;
      RECT 17.090 3.830 18.570 4.130 ;
      RECT 17.090 9.890 18.570 10.190 ;
      RECT 17.090 12.370 18.570 12.670 ;
      RECT 17.090 18.860 18.570 19.160 ;
      RECT 17.090 21.770 18.570 22.070 ;
      RECT 18.505 0.025 19.635 1.570 ;
      RECT 18.505 2.935 19.635 4.480 ;
      RECT 18.505 18.510 19.635 20.055 ;
      RECT 18.505 21.420 19.635 22.965 ;
      RECT 18.570 0.570 19.570 1.570 ;
      RECT 18.570 3.480 19.570 4.480 ;
      RECT 18.570 9.540 19.570 10.540 ;
      RECT 18.570 12.020 19.570 13.020 ;
      RECT 18.570 18.510 19.570 19.510 ;
      RECT 18.570 21.420 19.570 22.420 ;
      RECT 18.920 1.570 19.220 3.480 ;
      RECT 18.920 4.480 19.220 9.540 ;
      RECT 18.920 10.540 19.220 12.020 ;
      RECT 18.920 13.020 19.220 18.510 ;
      RECT 18.920 19.510 19.220 21.420 ;
      RECT 19.570 0.920 21.050 1.220 ;
      RECT 19.570 3.830 21.050 4.130 ;
      RECT 19.570 9.890 21.050 10.190 ;
      RECT 19.570 12.370 21.050 12.670 ;
      RECT 19.570 18.860 21.050 19.160 ;
      RECT 19.570 21.770 21.050 22.070 ;
      RECT 20.985 0.025 22.115 1.570 ;
      RECT 20.985 2.935 22.115 4.480 ;
      RECT 20.985 18.510 22.115 20.055 ;
      RECT 20.985 21.420 22.115 22.965 ;
      RECT 21.050 0.570 22.050 1.570 ;
      RECT 21.050 3.480 22.050 4.480 ;
      RECT 21.050 9.475 22.595 10.605 ;
      RECT 21.050 9.540 22.050 10.540 ;
      RECT 21.050 11.955 22.595 13.085 ;
      RECT 21.050 12.020 22.050 13.020 ;
      RECT 21.050 18.510 22.050 19.510 ;
      RECT 21.050 21.420 22.050 22.420 ;
      RECT 21.400 1.570 21.700 3.480 ;
      RECT 21.400 10.540 21.700 12.020 ;
      RECT 21.400 19.510 21.700 21.420 ;
      RECT 22.050 0.920 23.960 1.220 ;
      RECT 22.050 3.830 23.960 4.130 ;
      RECT 22.050 9.890 23.960 10.190 ;
      RECT 22.050 12.370 23.960 12.670 ;
      RECT 22.050 18.860 23.960 19.160 ;
      RECT 22.050 21.770 23.960 22.070 ;
      RECT 23.895 0.025 25.025 1.570 ;
      RECT 23.895 2.935 25.025 4.480 ;
      RECT 23.895 18.510 25.025 20.055 ;
      RECT 23.895 21.420 25.025 22.965 ;
      RECT 23.960 0.570 24.960 1.570 ;
      RECT 23.960 3.480 24.960 4.480 ;
      RECT 23.960 9.475 25.505 10.605 ;
      RECT 23.960 9.540 24.960 10.540 ;
      RECT 23.960 11.955 25.505 13.085 ;
      RECT 23.960 12.020 24.960 13.020 ;
      RECT 23.960 18.510 24.960 19.510 ;
      RECT 23.960 21.420 24.960 22.420 ;
      RECT 24.310 1.570 24.610 3.480 ;
      RECT 24.310 10.540 24.610 12.020 ;
      RECT 24.310 19.510 24.610 21.420 ;
  END
END cap_array_1to3_w1_l1_d2

END LIBRARY
