VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_p_w7p86_l1_f4_rows1_d1_m2_rw0p305
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 16.110 BY 13.820 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.805 10.645 8.305 11.145 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.805 11.285 8.305 11.785 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.805 12.565 8.305 13.065 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.805 1.425 8.305 1.925 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.805 0.785 8.305 1.285 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.215 15.930 0.445 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.245 15.930 0.415 ;
      RECT 0.180 1.570 1.820 1.740 ;
      RECT 0.180 2.540 1.100 10.350 ;
      RECT 0.180 13.400 15.930 13.570 ;
      RECT 0.245 0.245 0.415 13.570 ;
      RECT 0.930 2.540 1.100 10.350 ;
      RECT 2.210 4.580 2.380 8.310 ;
      RECT 3.410 2.110 3.740 2.280 ;
      RECT 3.490 2.710 3.660 10.180 ;
      RECT 4.770 2.710 4.940 10.180 ;
      RECT 5.970 2.110 6.300 2.280 ;
      RECT 6.050 2.710 6.220 10.180 ;
      RECT 7.330 4.580 7.500 8.310 ;
      RECT 7.890 2.110 8.220 2.280 ;
      RECT 7.970 0.180 8.140 2.280 ;
      RECT 8.610 4.580 8.780 8.310 ;
      RECT 9.810 2.110 10.140 2.280 ;
      RECT 9.890 2.710 10.060 10.180 ;
      RECT 11.170 2.710 11.340 10.180 ;
      RECT 12.370 2.110 12.700 2.280 ;
      RECT 12.450 2.710 12.620 10.180 ;
      RECT 13.730 4.580 13.900 8.310 ;
      RECT 14.290 1.570 15.930 1.740 ;
      RECT 15.010 2.540 15.180 10.350 ;
      RECT 15.010 2.540 15.930 10.350 ;
      RECT 15.690 0.245 15.860 13.570 ;
    LAYER met1 ;
      RECT 0.180 13.370 15.930 13.600 ;
      RECT 0.215 0.245 0.445 13.570 ;
      RECT 2.165 4.680 2.425 12.455 ;
      RECT 3.410 2.065 3.740 2.325 ;
      RECT 3.445 0.755 3.705 2.325 ;
      RECT 3.445 2.880 3.705 12.455 ;
      RECT 4.725 2.880 4.985 12.455 ;
      RECT 5.970 2.065 6.300 2.325 ;
      RECT 6.005 0.755 6.265 2.325 ;
      RECT 6.005 2.880 6.265 12.455 ;
      RECT 7.285 4.680 7.545 12.455 ;
      RECT 8.565 4.680 8.825 12.455 ;
      RECT 9.810 2.065 10.140 2.325 ;
      RECT 9.845 0.755 10.105 2.325 ;
      RECT 9.845 2.880 10.105 12.455 ;
      RECT 11.125 2.880 11.385 12.455 ;
      RECT 12.370 2.065 12.700 2.325 ;
      RECT 12.405 0.755 12.665 2.325 ;
      RECT 12.405 2.880 12.665 12.455 ;
      RECT 13.685 4.680 13.945 12.455 ;
      RECT 15.660 0.245 15.890 13.570 ;
    LAYER met2 ;
      RECT 0.755 10.645 15.355 11.145 ;
      RECT 0.755 11.285 15.355 11.785 ;
      RECT 0.755 11.925 15.355 12.425 ;
      RECT 3.445 0.785 12.665 1.285 ;
      RECT 3.445 1.425 12.665 1.925 ;
      RECT 4.605 12.425 5.105 12.565 ;
      RECT 4.605 12.565 11.505 13.065 ;
      RECT 11.005 12.425 11.505 12.565 ;
  END
END diff_pair_p_w7p86_l1_f4_rows1_d1_m2_rw0p305

END LIBRARY
