VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_1to3_w4p85_l4p85_d2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 61.500 BY 46.090 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 13.935 0.370 14.675 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 61.130 13.935 61.500 14.675 ;
    END
  END b
  PIN common
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 5.880 0.710 10.450 5.280 ;
    END
  END common
  OBS
    LAYER met1 ;
      RECT 0.000 13.935 0.370 30.985 ;
      RECT 0.000 14.675 18.250 15.045 ;
      RECT 0.000 30.615 18.250 30.985 ;
      RECT 17.930 14.675 18.250 16.430 ;
      RECT 17.930 29.230 18.250 30.985 ;
      RECT 43.250 14.675 43.570 16.940 ;
      RECT 43.250 14.675 61.500 15.045 ;
      RECT 43.250 28.720 43.570 30.985 ;
      RECT 43.250 30.615 61.500 30.985 ;
      RECT 61.130 13.935 61.500 30.985 ;
    LAYER met2 ;
      RECT 17.930 16.060 42.810 16.430 ;
      RECT 17.930 29.230 42.810 29.600 ;
      RECT 18.690 16.570 43.570 16.940 ;
      RECT 18.690 28.720 43.570 29.090 ;
    LAYER met3 ;
      RECT 5.170 17.100 10.730 22.230 ;
      RECT 5.170 23.430 10.730 28.560 ;
      RECT 5.600 0.000 10.730 5.560 ;
      RECT 5.600 6.760 10.730 12.320 ;
      RECT 5.600 33.770 10.730 39.330 ;
      RECT 5.600 40.530 10.730 46.090 ;
      RECT 11.930 17.100 17.490 22.230 ;
      RECT 11.930 23.430 17.490 28.560 ;
      RECT 12.360 0.000 17.490 5.560 ;
      RECT 12.360 6.760 17.490 12.320 ;
      RECT 12.360 33.770 17.490 39.330 ;
      RECT 12.360 40.530 17.490 46.090 ;
      RECT 18.690 0.000 23.820 5.560 ;
      RECT 18.690 6.760 23.820 12.320 ;
      RECT 18.690 13.660 23.820 22.230 ;
      RECT 18.690 23.430 23.820 32.000 ;
      RECT 18.690 33.770 23.820 39.330 ;
      RECT 18.690 40.530 23.820 46.090 ;
      RECT 25.020 0.000 30.150 5.560 ;
      RECT 25.020 6.760 30.150 12.320 ;
      RECT 25.020 13.660 30.150 22.230 ;
      RECT 25.020 23.430 30.150 32.000 ;
      RECT 25.020 33.770 30.150 39.330 ;
      RECT 25.020 40.530 30.150 46.090 ;
      RECT 31.350 0.000 36.480 5.560 ;
      RECT 31.350 6.760 36.480 12.320 ;
      RECT 31.350 13.660 36.480 22.230 ;
      RECT 31.350 23.430 36.480 32.000 ;
      RECT 31.350 33.770 36.480 39.330 ;
      RECT 31.350 40.530 36.480 46.090 ;
      RECT 37.680 0.000 42.810 5.560 ;
      RECT 37.680 6.760 42.810 12.320 ;
      RECT 37.680 13.660 42.810 22.230 ;
      RECT 37.680 23.430 42.810 32.000 ;
      RECT 37.680 33.770 42.810 39.330 ;
      RECT 37.680 40.530 42.810 46.090 ;
      RECT 44.010 0.000 49.140 5.560 ;
      RECT 44.010 6.760 49.140 12.320 ;
      RECT 44.010 17.100 49.570 22.230 ;
      RECT 44.010 23.430 49.570 28.560 ;
      RECT 44.010 33.770 49.140 39.330 ;
      RECT 44.010 40.530 49.140 46.090 ;
      RECT 50.770 0.000 55.900 5.560 ;
      RECT 50.770 6.760 55.900 12.320 ;
      RECT 50.770 17.100 56.330 22.230 ;
      RECT 50.770 23.430 56.330 28.560 ;
      RECT 50.770 33.770 55.900 39.330 ;
      RECT 50.770 40.530 55.900 46.090 ;
    LAYER met4 ;
      RECT 5.195 17.175 10.590 22.155 ;
      RECT 5.195 23.505 10.590 28.485 ;
      RECT 5.675 0.025 10.655 5.420 ;
      RECT 5.675 6.785 10.655 12.180 ;
      RECT 5.675 33.910 10.655 39.305 ;
      RECT 5.675 40.670 10.655 46.065 ;
      RECT 5.740 0.570 10.590 5.420 ;
      RECT 5.740 7.330 10.590 12.180 ;
      RECT 5.740 17.240 10.590 22.090 ;
      RECT 5.740 23.570 10.590 28.420 ;
      RECT 5.740 33.910 10.590 38.760 ;
      RECT 5.740 40.670 10.590 45.520 ;
      RECT 7.560 5.420 8.770 7.330 ;
      RECT 7.560 22.090 8.770 23.570 ;
      RECT 7.560 38.760 8.770 40.670 ;
      RECT 10.590 2.390 12.500 3.600 ;
      RECT 10.590 9.150 12.500 10.360 ;
      RECT 10.590 19.060 12.500 20.270 ;
      RECT 10.590 25.390 12.500 26.600 ;
      RECT 10.590 35.730 12.500 36.940 ;
      RECT 10.590 42.490 12.500 43.700 ;
      RECT 11.955 17.175 17.350 22.155 ;
      RECT 11.955 23.505 17.350 28.485 ;
      RECT 12.435 0.025 17.415 5.420 ;
      RECT 12.435 6.785 17.415 12.180 ;
      RECT 12.435 33.910 17.415 39.305 ;
      RECT 12.435 40.670 17.415 46.065 ;
      RECT 12.500 0.570 17.350 5.420 ;
      RECT 12.500 7.330 17.350 12.180 ;
      RECT 12.500 17.240 17.350 22.090 ;
      RECT 12.500 23.570 17.350 28.420 ;
      RECT 12.500 33.910 17.350 38.760 ;
      RECT 12.500 40.670 17.350 45.520 ;
      RECT 14.320 5.420 15.530 7.330 ;
      RECT 14.320 22.090 15.530 23.570 ;
      RECT 14.320 38.760 15.530 40.670 ;
      RECT 17.350 2.390 18.830 3.600 ;
      RECT 17.350 9.150 18.830 10.360 ;
      RECT 17.350 19.060 18.830 20.270 ;
      RECT 17.350 25.390 18.830 26.600 ;
      RECT 17.350 35.730 18.830 36.940 ;
      RECT 17.350 42.490 18.830 43.700 ;
      RECT 18.765 0.025 23.745 5.420 ;
      RECT 18.765 6.785 23.745 12.180 ;
      RECT 18.765 33.910 23.745 39.305 ;
      RECT 18.765 40.670 23.745 46.065 ;
      RECT 18.830 0.570 23.680 5.420 ;
      RECT 18.830 7.330 23.680 12.180 ;
      RECT 18.830 17.240 23.680 22.090 ;
      RECT 18.830 23.570 23.680 28.420 ;
      RECT 18.830 33.910 23.680 38.760 ;
      RECT 18.830 40.670 23.680 45.520 ;
      RECT 20.650 5.420 21.860 7.330 ;
      RECT 20.650 12.180 21.860 17.240 ;
      RECT 20.650 22.090 21.860 23.570 ;
      RECT 20.650 28.420 21.860 33.910 ;
      RECT 20.650 38.760 21.860 40.670 ;
      RECT 23.680 2.390 25.160 3.600 ;
      RECT 23.680 9.150 25.160 10.360 ;
      RECT 23.680 19.060 25.160 20.270 ;
      RECT 23.680 25.390 25.160 26.600 ;
      RECT 23.680 35.730 25.160 36.940 ;
      RECT 23.680 42.490 25.160 43.700 ;
      RECT 25.095 0.025 30.075 5.420 ;
      RECT 25.095 6.785 30.075 12.180 ;
      RECT 25.095 33.910 30.075 39.305 ;
      RECT 25.095 40.670 30.075 46.065 ;
      RECT 25.160 0.570 30.010 5.420 ;
      RECT 25.160 7.330 30.010 12.180 ;
      RECT 25.160 17.240 30.010 22.090 ;
      RECT 25.160 23.570 30.010 28.420 ;
      RECT 25.160 33.910 30.010 38.760 ;
      RECT 25.160 40.670 30.010 45.520 ;
      RECT 26.980 5.420 28.190 7.330 ;
      RECT 26.980 12.180 28.190 17.240 ;
      RECT 26.980 22.090 28.190 23.570 ;
      RECT 26.980 28.420 28.190 33.910 ;
      RECT 26.980 38.760 28.190 40.670 ;
      RECT 30.010 2.390 31.490 3.600 ;
      RECT 30.010 9.150 31.490 10.360 ;
      RECT 30.010 19.060 31.490 20.270 ;
      RECT 30.010 25.390 31.490 26.600 ;
      RECT 30.010 35.730 31.490 36.940 ;
      RECT 30.010 42.490 31.490 43.700 ;
      RECT 31.425 0.025 36.405 5.420 ;
      RECT 31.425 6.785 36.405 12.180 ;
      RECT 31.425 33.910 36.405 39.305 ;
      RECT 31.425 40.670 36.405 46.065 ;
      RECT 31.490 0.570 36.340 5.420 ;
      RECT 31.490 7.330 36.340 12.180 ;
      RECT 31.490 17.240 36.340 22.090 ;
      RECT 31.490 23.570 36.340 28.420 ;
      RECT 31.490 33.910 36.340 38.760 ;
      RECT 31.490 40.670 36.340 45.520 ;
      RECT 33.310 5.420 34.520 7.330 ;
      RECT 33.310 12.180 34.520 17.240 ;
      RECT 33.310 22.090 34.520 23.570 ;
      RECT 33.310 28.420 34.520 33.910 ;
      RECT 33.310 38.760 34.520 40.670 ;
      RECT 36.340 2.390 37.820 3.600 ;
      RECT 36.340 9.150 37.820 10.360 ;
      RECT 36.340 19.060 37.820 20.270 ;
      RECT 36.340 25.390 37.820 26.600 ;
      RECT 36.340 35.730 37.820 36.940 ;
      RECT 36.340 42.490 37.820 43.700 ;
      RECT 37.755 0.025 42.735 5.420 ;
      RECT 37.755 6.785 42.735 12.180 ;
      RECT 37.755 33.910 42.735 39.305 ;
      RECT 37.755 40.670 42.735 46.065 ;
      RECT 37.820 0.570 42.670 5.420 ;
      RECT 37.820 7.330 42.670 12.180 ;
      RECT 37.820 17.240 42.670 22.090 ;
      RECT 37.820 23.570 42.670 28.420 ;
      RECT 37.820 33.910 42.670 38.760 ;
      RECT 37.820 40.670 42.670 45.520 ;
      RECT 39.640 5.420 40.850 7.330 ;
      RECT 39.640 12.180 40.850 17.240 ;
      RECT 39.640 22.090 40.850 23.570 ;
      RECT 39.640 28.420 40.850 33.910 ;
      RECT 39.640 38.760 40.850 40.670 ;
      RECT 42.670 2.390 44.150 3.600 ;
      RECT 42.670 9.150 44.150 10.360 ;
      RECT 42.670 19.060 44.150 20.270 ;
      RECT 42.670 25.390 44.150 26.600 ;
      RECT 42.670 35.730 44.150 36.940 ;
      RECT 42.670 42.490 44.150 43.700 ;
      RECT 44.085 0.025 49.065 5.420 ;
      RECT 44.085 6.785 49.065 12.180 ;
      RECT 44.085 33.910 49.065 39.305 ;
      RECT 44.085 40.670 49.065 46.065 ;
      RECT 44.150 0.570 49.000 5.420 ;
      RECT 44.150 7.330 49.000 12.180 ;
      RECT 44.150 17.175 49.545 22.155 ;
      RECT 44.150 17.240 49.000 22.090 ;
      RECT 44.150 23.505 49.545 28.485 ;
      RECT 44.150 23.570 49.000 28.420 ;
      RECT 44.150 33.910 49.000 38.760 ;
      RECT 44.150 40.670 49.000 45.520 ;
      RECT 45.970 5.420 47.180 7.330 ;
      RECT 45.970 22.090 47.180 23.570 ;
      RECT 45.970 38.760 47.180 40.670 ;
      RECT 49.000 2.390 50.910 3.600 ;
      RECT 49.000 9.150 50.910 10.360 ;
      RECT 49.000 19.060 50.910 20.270 ;
      RECT 49.000 25.390 50.910 26.600 ;
      RECT 49.000 35.730 50.910 36.940 ;
      RECT 49.000 42.490 50.910 43.700 ;
      RECT 50.845 0.025 55.825 5.420 ;
      RECT 50.845 6.785 55.825 12.180 ;
      RECT 50.845 33.910 55.825 39.305 ;
      RECT 50.845 40.670 55.825 46.065 ;
      RECT 50.910 0.570 55.760 5.420 ;
      RECT 50.910 7.330 55.760 12.180 ;
      RECT 50.910 17.175 56.305 22.155 ;
      RECT 50.910 17.240 55.760 22.090 ;
      RECT 50.910 23.505 56.305 28.485 ;
      RECT 50.910 23.570 55.760 28.420 ;
      RECT 50.910 33.910 55.760 38.760 ;
      RECT 50.910 40.670 55.760 45.520 ;
      RECT 52.730 5.420 53.940 7.330 ;
      RECT 52.730 22.090 53.940 23.570 ;
      RECT 52.730 38.760 53.940 40.670 ;
  END
END cap_array_1to3_w4p85_l4p85_d2

END LIBRARY
