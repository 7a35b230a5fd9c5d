VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_1to3_w3_l6_d1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 36.880 BY 37.170 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 8.325 0.370 9.065 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 36.510 8.325 36.880 9.065 ;
    END
  END b
  PIN common
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 5.880 0.710 8.600 6.430 ;
    END
  END common
  OBS
    LAYER met1 ;
      RECT 0.000 8.325 0.370 27.675 ;
      RECT 0.000 9.065 9.640 9.435 ;
      RECT 0.000 27.305 9.640 27.675 ;
      RECT 9.320 9.065 9.640 10.820 ;
      RECT 9.320 25.920 9.640 27.675 ;
      RECT 27.240 9.065 27.560 11.330 ;
      RECT 27.240 9.065 36.880 9.435 ;
      RECT 27.240 25.410 27.560 27.675 ;
      RECT 27.240 27.305 36.880 27.675 ;
      RECT 36.510 8.325 36.880 27.675 ;
    LAYER met2 ;
      RECT 9.320 10.450 26.800 10.820 ;
      RECT 9.320 25.920 26.800 26.290 ;
      RECT 10.080 10.960 27.560 11.330 ;
      RECT 10.080 25.410 27.560 25.780 ;
    LAYER met3 ;
      RECT 5.170 11.490 8.880 17.770 ;
      RECT 5.170 18.970 8.880 25.250 ;
      RECT 5.600 0.000 8.880 6.710 ;
      RECT 5.600 30.460 8.880 37.170 ;
      RECT 10.080 0.000 13.360 6.710 ;
      RECT 10.080 8.050 13.360 17.770 ;
      RECT 10.080 18.970 13.360 28.690 ;
      RECT 10.080 30.460 13.360 37.170 ;
      RECT 14.560 0.000 17.840 6.710 ;
      RECT 14.560 8.050 17.840 17.770 ;
      RECT 14.560 18.970 17.840 28.690 ;
      RECT 14.560 30.460 17.840 37.170 ;
      RECT 19.040 0.000 22.320 6.710 ;
      RECT 19.040 8.050 22.320 17.770 ;
      RECT 19.040 18.970 22.320 28.690 ;
      RECT 19.040 30.460 22.320 37.170 ;
      RECT 23.520 0.000 26.800 6.710 ;
      RECT 23.520 8.050 26.800 17.770 ;
      RECT 23.520 18.970 26.800 28.690 ;
      RECT 23.520 30.460 26.800 37.170 ;
      RECT 28.000 0.000 31.280 6.710 ;
      RECT 28.000 11.490 31.710 17.770 ;
      RECT 28.000 18.970 31.710 25.250 ;
      RECT 28.000 30.460 31.280 37.170 ;
    LAYER met4 ;
      RECT 5.195 11.565 8.740 17.695 ;
      RECT 5.195 19.045 8.740 25.175 ;
      RECT 5.675 0.025 8.805 6.570 ;
      RECT 5.675 30.600 8.805 37.145 ;
      RECT 5.740 0.570 8.740 6.570 ;
      RECT 5.740 11.630 8.740 17.630 ;
      RECT 5.740 19.110 8.740 25.110 ;
      RECT 5.740 30.600 8.740 36.600 ;
      RECT 6.865 17.630 7.615 19.110 ;
      RECT 8.740 3.195 10.220 3.945 ;
      RECT 8.740 14.255 10.220 15.005 ;
      RECT 8.740 21.735 10.220 22.485 ;
      RECT 8.740 33.225 10.220 33.975 ;
      RECT 10.155 0.025 13.285 6.570 ;
      RECT 10.155 30.600 13.285 37.145 ;
      RECT 10.220 0.570 13.220 6.570 ;
      RECT 10.220 11.630 13.220 17.630 ;
      RECT 10.220 19.110 13.220 25.110 ;
      RECT 10.220 30.600 13.220 36.600 ;
      RECT 11.345 6.570 12.095 11.630 ;
      RECT 11.345 17.630 12.095 19.110 ;
      RECT 11.345 25.110 12.095 30.600 ;
      RECT 13.220 3.195 14.700 3.945 ;
      RECT 13.220 14.255 14.700 15.005 ;
      RECT 13.220 21.735 14.700 22.485 ;
      RECT 13.220 33.225 14.700 33.975 ;
      RECT 14.635 0.025 17.765 6.570 ;
      RECT 14.635 30.600 17.765 37.145 ;
      RECT 14.700 0.570 17.700 6.570 ;
      RECT 14.700 11.630 17.700 17.630 ;
      RECT 14.700 19.110 17.700 25.110 ;
      RECT 14.700 30.600 17.700 36.600 ;
      RECT 15.825 6.570 16.575 11.630 ;
      RECT 15.825 17.630 16.575 19.110 ;
      RECT 15.825 25.110 16.575 30.600 ;
      RECT 17.700 3.195 19.180 3.945 ;
      RECT 17.700 14.255 19.180 15.005 ;
      RECT 17.700 21.735 19.180 22.485 ;
      RECT 17.700 33.225 19.180 33.975 ;
      RECT 19.115 0.025 22.245 6.570 ;
      RECT 19.115 30.600 22.245 37.145 ;
      RECT 19.180 0.570 22.180 6.570 ;
      RECT 19.180 11.630 22.180 17.630 ;
      RECT 19.180 19.110 22.180 25.110 ;
      RECT 19.180 30.600 22.180 36.600 ;
      RECT 20.305 6.570 21.055 11.630 ;
      RECT 20.305 17.630 21.055 19.110 ;
      RECT 20.305 25.110 21.055 30.600 ;
      RECT 22.180 3.195 23.660 3.945 ;
      RECT 22.180 14.255 23.660 15.005 ;
      RECT 22.180 21.735 23.660 22.485 ;
      RECT 22.180 33.225 23.660 33.975 ;
      RECT 23.595 0.025 26.725 6.570 ;
      RECT 23.595 30.600 26.725 37.145 ;
      RECT 23.660 0.570 26.660 6.570 ;
      RECT 23.660 11.630 26.660 17.630 ;
      RECT 23.660 19.110 26.660 25.110 ;
      RECT 23.660 30.600 26.660 36.600 ;
      RECT 24.785 6.570 25.535 11.630 ;
      RECT 24.785 17.630 25.535 19.110 ;
      RECT 24.785 25.110 25.535 30.600 ;
      RECT 26.660 3.195 28.140 3.945 ;
      RECT 26.660 14.255 28.140 15.005 ;
      RECT 26.660 21.735 28.140 22.485 ;
      RECT 26.660 33.225 28.140 33.975 ;
      RECT 28.075 0.025 31.205 6.570 ;
      RECT 28.075 30.600 31.205 37.145 ;
      RECT 28.140 0.570 31.140 6.570 ;
      RECT 28.140 11.565 31.685 17.695 ;
      RECT 28.140 11.630 31.140 17.630 ;
      RECT 28.140 19.045 31.685 25.175 ;
      RECT 28.140 19.110 31.140 25.110 ;
      RECT 28.140 30.600 31.140 36.600 ;
      RECT 29.265 17.630 30.015 19.110 ;
  END
END cap_array_1to3_w3_l6_d1

END LIBRARY
