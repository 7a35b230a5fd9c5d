VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_1to1_w1_l1_d1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 19.920 BY 17.170 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.325 0.370 4.065 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 19.550 3.325 19.920 4.065 ;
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
      RECT 0.000 3.325 0.370 12.675 ;
      RECT 0.000 4.065 7.640 4.435 ;
      RECT 0.000 12.305 7.640 12.675 ;
      RECT 7.320 4.065 7.640 5.820 ;
      RECT 7.320 10.920 7.640 12.675 ;
      RECT 12.280 4.065 12.600 6.330 ;
      RECT 12.280 4.065 19.920 4.435 ;
      RECT 12.280 10.410 12.600 12.675 ;
      RECT 12.280 12.305 19.920 12.675 ;
      RECT 19.550 3.325 19.920 12.675 ;
    LAYER met2 ;
      RECT 7.320 5.450 11.840 5.820 ;
      RECT 7.320 10.920 11.840 11.290 ;
      RECT 8.080 5.960 12.600 6.330 ;
      RECT 8.080 10.410 12.600 10.780 ;
    LAYER met3 ;
      RECT 5.170 6.490 6.880 7.770 ;
      RECT 5.170 8.970 6.880 10.250 ;
      RECT 5.600 0.000 6.880 1.710 ;
      RECT 5.600 15.460 6.880 17.170 ;
      RECT 8.080 0.000 9.360 1.710 ;
      RECT 8.080 3.050 9.360 7.770 ;
      RECT 8.080 8.970 9.360 13.690 ;
      RECT 8.080 15.460 9.360 17.170 ;
      RECT 10.560 0.000 11.840 1.710 ;
      RECT 10.560 3.050 11.840 7.770 ;
      RECT 10.560 8.970 11.840 13.690 ;
      RECT 10.560 15.460 11.840 17.170 ;
      RECT 13.040 0.000 14.320 1.710 ;
      RECT 13.040 6.490 14.750 7.770 ;
      RECT 13.040 8.970 14.750 10.250 ;
      RECT 13.040 15.460 14.320 17.170 ;
    LAYER met4 ;
      RECT 5.195 6.565 6.740 7.695 ;
      RECT 5.195 9.045 6.740 10.175 ;
      RECT 5.675 0.025 6.805 1.570 ;
      RECT 5.675 15.600 6.805 17.145 ;
      RECT 5.740 0.570 6.740 1.570 ;
      RECT 5.740 6.630 6.740 7.630 ;
      RECT 5.740 9.110 6.740 10.110 ;
      RECT 5.740 15.600 6.740 16.600 ;
      RECT 6.090 7.630 6.390 9.110 ;
      RECT 6.740 0.920 8.220 1.220 ;
      RECT 6.740 6.980 8.220 7.280 ;
      RECT 6.740 9.460 8.220 9.760 ;
      RECT 6.740 15.950 8.220 16.250 ;
      RECT 8.155 0.025 9.285 1.570 ;
      RECT 8.155 15.600 9.285 17.145 ;
      RECT 8.220 0.570 9.220 1.570 ;
      RECT 8.220 6.630 9.220 7.630 ;
      RECT 8.220 9.110 9.220 10.110 ;
      RECT 8.220 15.600 9.220 16.600 ;
      RECT 8.570 1.570 8.870 6.630 ;
      RECT 8.570 7.630 8.870 9.110 ;
      RECT 8.570 10.110 8.870 15.600 ;
      RECT 9.220 0.920 10.700 1.220 ;
      RECT 9.220 6.980 10.700 7.280 ;
      RECT 9.220 9.460 10.700 9.760 ;
      RECT 9.220 15.950 10.700 16.250 ;
      RECT 10.635 0.025 11.765 1.570 ;
      RECT 10.635 15.600 11.765 17.145 ;
      RECT 10.700 0.570 11.700 1.570 ;
      RECT 10.700 6.630 11.700 7.630 ;
      RECT 10.700 9.110 11.700 10.110 ;
      RECT 10.700 15.600 11.700 16.600 ;
      RECT 11.050 1.570 11.350 6.630 ;
      RECT 11.050 7.630 11.350 9.110 ;
      RECT 11.050 10.110 11.350 15.600 ;
      RECT 11.700 0.920 13.180 1.220 ;
      RECT 11.700 6.980 13.180 7.280 ;
      RECT 11.700 9.460 13.180 9.760 ;
      RECT 11.700 15.950 13.180 16.250 ;
      RECT 13.115 0.025 14.245 1.570 ;
      RECT 13.115 15.600 14.245 17.145 ;
      RECT 13.180 0.570 14.180 1.570 ;
      RECT 13.180 6.565 14.725 7.695 ;
      RECT 13.180 6.630 14.180 7.630 ;
      RECT 13.180 9.045 14.725 10.175 ;
      RECT 13.180 9.110 14.180 10.110 ;
      RECT 13.180 15.600 14.180 16.600 ;
      RECT 13.530 7.630 13.830 9.110 ;
  END
END cap_array_1to1_w1_l1_d1

END LIBRARY
