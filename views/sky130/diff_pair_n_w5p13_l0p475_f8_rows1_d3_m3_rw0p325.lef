VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_n_w5p13_l0p475_f8_rows1_d3_m3_rw0p325
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 19.325 BY 13.620 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.260 8.800 10.060 9.600 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.260 9.900 10.060 10.700 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.260 12.100 10.060 12.900 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.260 1.850 10.060 2.650 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.260 0.750 10.060 1.550 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.170 19.200 0.400 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.200 19.200 0.370 ;
      RECT 0.125 2.455 3.030 2.625 ;
      RECT 0.125 3.420 1.065 8.510 ;
      RECT 0.125 3.420 1.820 8.510 ;
      RECT 0.125 3.420 2.575 8.510 ;
      RECT 0.125 13.245 19.200 13.415 ;
      RECT 0.200 0.200 0.370 13.415 ;
      RECT 0.895 3.420 1.065 8.510 ;
      RECT 1.650 3.420 1.820 8.510 ;
      RECT 2.405 3.420 2.575 8.510 ;
      RECT 3.160 4.780 3.330 7.150 ;
      RECT 3.835 2.995 5.675 3.165 ;
      RECT 3.915 3.590 4.085 8.340 ;
      RECT 4.670 3.590 4.840 8.340 ;
      RECT 5.425 3.590 5.595 8.340 ;
      RECT 6.180 3.590 6.350 8.340 ;
      RECT 6.855 2.995 8.695 3.165 ;
      RECT 6.935 3.590 7.105 8.340 ;
      RECT 7.690 3.590 7.860 8.340 ;
      RECT 8.445 3.590 8.615 8.340 ;
      RECT 9.200 4.780 9.370 7.150 ;
      RECT 9.495 2.995 9.825 3.165 ;
      RECT 9.575 0.125 9.745 3.165 ;
      RECT 9.955 4.780 10.125 7.150 ;
      RECT 10.630 2.995 12.470 3.165 ;
      RECT 10.710 3.590 10.880 8.340 ;
      RECT 11.465 3.590 11.635 8.340 ;
      RECT 12.220 3.590 12.390 8.340 ;
      RECT 12.975 3.590 13.145 8.340 ;
      RECT 13.650 2.995 15.490 3.165 ;
      RECT 13.730 3.590 13.900 8.340 ;
      RECT 14.485 3.590 14.655 8.340 ;
      RECT 15.240 3.590 15.410 8.340 ;
      RECT 15.995 4.780 16.165 7.150 ;
      RECT 16.290 2.455 19.200 2.625 ;
      RECT 16.750 3.420 16.920 8.510 ;
      RECT 16.750 3.420 19.200 8.510 ;
      RECT 17.505 3.420 17.675 8.510 ;
      RECT 17.505 3.420 19.200 8.510 ;
      RECT 18.260 3.420 18.430 8.510 ;
      RECT 18.260 3.420 19.200 8.510 ;
      RECT 18.950 0.200 19.120 13.415 ;
    LAYER met1 ;
      RECT 0.125 13.215 19.200 13.445 ;
      RECT 0.170 0.200 0.400 13.415 ;
      RECT 3.115 4.920 3.375 11.830 ;
      RECT 3.835 2.950 5.675 3.210 ;
      RECT 3.870 3.660 4.130 11.830 ;
      RECT 4.625 0.720 4.885 3.210 ;
      RECT 4.625 3.660 4.885 11.830 ;
      RECT 5.380 3.660 5.640 11.830 ;
      RECT 6.135 3.660 6.395 11.830 ;
      RECT 6.855 2.950 8.695 3.210 ;
      RECT 6.890 3.660 7.150 11.830 ;
      RECT 7.645 0.720 7.905 3.210 ;
      RECT 7.645 3.660 7.905 11.830 ;
      RECT 8.400 3.660 8.660 11.830 ;
      RECT 9.155 4.920 9.415 11.830 ;
      RECT 9.910 4.920 10.170 11.830 ;
      RECT 10.630 2.950 12.470 3.210 ;
      RECT 10.665 3.660 10.925 11.830 ;
      RECT 11.420 0.720 11.680 3.210 ;
      RECT 11.420 3.660 11.680 11.830 ;
      RECT 12.175 3.660 12.435 11.830 ;
      RECT 12.930 3.660 13.190 11.830 ;
      RECT 13.650 2.950 15.490 3.210 ;
      RECT 13.685 3.660 13.945 11.830 ;
      RECT 14.440 0.720 14.700 3.210 ;
      RECT 14.440 3.660 14.700 11.830 ;
      RECT 15.195 3.660 15.455 11.830 ;
      RECT 15.950 4.920 16.210 11.830 ;
      RECT 18.920 0.200 19.150 13.415 ;
    LAYER met2 ;
      RECT 0.720 8.800 18.605 9.600 ;
      RECT 0.720 9.900 18.605 10.700 ;
      RECT 0.720 11.000 18.605 11.800 ;
      RECT 4.625 0.750 14.700 1.550 ;
      RECT 4.625 1.850 14.700 2.650 ;
      RECT 5.865 11.800 6.665 12.100 ;
      RECT 5.865 12.100 13.460 12.900 ;
      RECT 9.260 0.750 10.060 1.550 ;
      RECT 9.260 1.850 10.060 2.650 ;
      RECT 9.260 8.800 10.060 9.600 ;
      RECT 9.260 9.900 10.060 10.700 ;
      RECT 9.260 12.100 10.060 12.900 ;
      RECT 12.660 11.800 13.460 12.100 ;
  END
END diff_pair_n_w5p13_l0p475_f8_rows1_d3_m3_rw0p325

END LIBRARY
