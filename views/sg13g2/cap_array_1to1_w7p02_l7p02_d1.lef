VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_1to1_w7p02_l7p02_d1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 42.300 BY 43.920 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 10.735 0.290 11.315 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 42.010 10.735 42.300 11.315 ;
    END
  END b
  PIN common
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 4.830 2.460 11.010 8.640 ;
    END
  END common
  OBS
    LAYER Metal3 ;
      RECT 0.000 10.735 0.290 31.485 ;
      RECT 0.000 11.315 12.475 11.605 ;
      RECT 0.000 31.195 12.475 31.485 ;
      RECT 12.185 11.315 12.475 12.350 ;
      RECT 12.185 30.450 12.475 31.485 ;
      RECT 29.825 11.315 30.115 12.880 ;
      RECT 29.825 11.315 42.300 11.605 ;
      RECT 29.825 29.920 30.115 31.485 ;
      RECT 29.825 31.195 42.300 31.485 ;
      RECT 42.010 10.735 42.300 31.485 ;
    LAYER Metal4 ;
      RECT 12.185 12.060 29.670 12.350 ;
      RECT 12.185 30.450 29.670 30.740 ;
      RECT 12.630 12.590 30.115 12.880 ;
      RECT 12.630 29.920 30.115 30.210 ;
    LAYER Metal5 ;
      RECT 2.690 12.880 12.030 21.100 ;
      RECT 2.690 21.700 12.030 29.920 ;
      RECT 3.810 0.320 12.030 9.660 ;
      RECT 3.810 34.260 12.030 43.600 ;
      RECT 12.630 0.320 20.850 9.660 ;
      RECT 12.630 10.860 20.850 21.100 ;
      RECT 12.630 21.700 20.850 31.940 ;
      RECT 12.630 34.260 20.850 43.600 ;
      RECT 21.450 0.320 29.670 9.660 ;
      RECT 21.450 10.860 29.670 21.100 ;
      RECT 21.450 21.700 29.670 31.940 ;
      RECT 21.450 34.260 29.670 43.600 ;
      RECT 30.270 0.320 38.490 9.660 ;
      RECT 30.270 12.880 39.610 21.100 ;
      RECT 30.270 21.700 39.610 29.920 ;
      RECT 30.270 34.260 38.490 43.600 ;
    LAYER TopMetal1 ;
      RECT 2.370 13.480 11.430 20.500 ;
      RECT 2.370 22.300 11.430 29.320 ;
      RECT 4.410 0.000 11.430 9.060 ;
      RECT 4.410 2.040 11.430 9.060 ;
      RECT 4.410 13.480 11.430 20.500 ;
      RECT 4.410 22.300 11.430 29.320 ;
      RECT 4.410 34.860 11.430 41.880 ;
      RECT 4.410 34.860 11.430 43.920 ;
      RECT 7.045 20.500 8.795 22.300 ;
      RECT 11.430 4.675 13.230 6.425 ;
      RECT 11.430 16.115 13.230 17.865 ;
      RECT 11.430 24.935 13.230 26.685 ;
      RECT 11.430 37.495 13.230 39.245 ;
      RECT 13.230 0.000 20.250 9.060 ;
      RECT 13.230 2.040 20.250 9.060 ;
      RECT 13.230 13.480 20.250 20.500 ;
      RECT 13.230 22.300 20.250 29.320 ;
      RECT 13.230 34.860 20.250 41.880 ;
      RECT 13.230 34.860 20.250 43.920 ;
      RECT 15.865 9.060 17.615 13.480 ;
      RECT 15.865 20.500 17.615 22.300 ;
      RECT 15.865 29.320 17.615 34.860 ;
      RECT 20.250 4.675 22.050 6.425 ;
      RECT 20.250 16.115 22.050 17.865 ;
      RECT 20.250 24.935 22.050 26.685 ;
      RECT 20.250 37.495 22.050 39.245 ;
      RECT 22.050 0.000 29.070 9.060 ;
      RECT 22.050 2.040 29.070 9.060 ;
      RECT 22.050 13.480 29.070 20.500 ;
      RECT 22.050 22.300 29.070 29.320 ;
      RECT 22.050 34.860 29.070 41.880 ;
      RECT 22.050 34.860 29.070 43.920 ;
      RECT 24.685 9.060 26.435 13.480 ;
      RECT 24.685 20.500 26.435 22.300 ;
      RECT 24.685 29.320 26.435 34.860 ;
      RECT 29.070 4.675 30.870 6.425 ;
      RECT 29.070 16.115 30.870 17.865 ;
      RECT 29.070 24.935 30.870 26.685 ;
      RECT 29.070 37.495 30.870 39.245 ;
      RECT 30.870 0.000 37.890 9.060 ;
      RECT 30.870 2.040 37.890 9.060 ;
      RECT 30.870 13.480 37.890 20.500 ;
      RECT 30.870 13.480 39.930 20.500 ;
      RECT 30.870 22.300 37.890 29.320 ;
      RECT 30.870 22.300 39.930 29.320 ;
      RECT 30.870 34.860 37.890 41.880 ;
      RECT 30.870 34.860 37.890 43.920 ;
      RECT 33.505 20.500 35.255 22.300 ;
  END
END cap_array_1to1_w7p02_l7p02_d1

END LIBRARY
