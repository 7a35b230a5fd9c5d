VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_p_w2p58_l0p5_f4_rows1_d1_m3_rw0p485
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 10.970 BY 11.500 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.085 6.465 5.885 7.265 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.085 7.565 5.885 8.365 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.085 9.765 5.885 10.565 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.085 2.065 5.885 2.865 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.085 0.965 5.885 1.765 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.305 10.790 0.535 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.335 10.790 0.505 ;
      RECT 0.180 2.670 1.750 2.840 ;
      RECT 0.180 3.720 1.280 6.090 ;
      RECT 0.180 10.990 10.790 11.160 ;
      RECT 0.335 0.335 0.505 11.160 ;
      RECT 1.110 3.720 1.280 6.090 ;
      RECT 1.890 4.400 2.060 5.410 ;
      RECT 2.590 3.210 2.920 3.380 ;
      RECT 2.670 3.890 2.840 5.920 ;
      RECT 3.450 3.890 3.620 5.920 ;
      RECT 4.150 3.210 4.480 3.380 ;
      RECT 4.230 3.890 4.400 5.920 ;
      RECT 5.010 4.400 5.180 5.410 ;
      RECT 5.320 3.210 5.650 3.380 ;
      RECT 5.400 0.180 5.570 3.380 ;
      RECT 5.790 4.400 5.960 5.410 ;
      RECT 6.490 3.210 6.820 3.380 ;
      RECT 6.570 3.890 6.740 5.920 ;
      RECT 7.350 3.890 7.520 5.920 ;
      RECT 8.050 3.210 8.380 3.380 ;
      RECT 8.130 3.890 8.300 5.920 ;
      RECT 8.910 4.400 9.080 5.410 ;
      RECT 9.220 2.670 10.790 2.840 ;
      RECT 9.690 3.720 9.860 6.090 ;
      RECT 9.690 3.720 10.790 6.090 ;
      RECT 10.460 0.335 10.630 11.160 ;
    LAYER met1 ;
      RECT 0.180 10.960 10.790 11.190 ;
      RECT 0.305 0.335 0.535 11.160 ;
      RECT 1.845 4.580 2.105 9.495 ;
      RECT 2.590 3.165 2.920 3.425 ;
      RECT 2.625 0.935 2.885 3.425 ;
      RECT 2.625 4.040 2.885 9.495 ;
      RECT 3.405 4.040 3.665 9.495 ;
      RECT 4.150 3.165 4.480 3.425 ;
      RECT 4.185 0.935 4.445 3.425 ;
      RECT 4.185 4.040 4.445 9.495 ;
      RECT 4.965 4.580 5.225 9.495 ;
      RECT 5.745 4.580 6.005 9.495 ;
      RECT 6.490 3.165 6.820 3.425 ;
      RECT 6.525 0.935 6.785 3.425 ;
      RECT 6.525 4.040 6.785 9.495 ;
      RECT 7.305 4.040 7.565 9.495 ;
      RECT 8.050 3.165 8.380 3.425 ;
      RECT 8.085 0.935 8.345 3.425 ;
      RECT 8.085 4.040 8.345 9.495 ;
      RECT 8.865 4.580 9.125 9.495 ;
      RECT 10.430 0.335 10.660 11.160 ;
    LAYER met2 ;
      RECT 0.935 6.465 10.035 7.265 ;
      RECT 0.935 7.565 10.035 8.365 ;
      RECT 0.935 8.665 10.035 9.465 ;
      RECT 2.625 0.965 8.345 1.765 ;
      RECT 2.625 2.065 8.345 2.865 ;
      RECT 3.135 9.465 3.935 9.765 ;
      RECT 3.135 9.765 7.835 10.565 ;
      RECT 5.085 0.965 5.885 1.765 ;
      RECT 5.085 2.065 5.885 2.865 ;
      RECT 5.085 6.465 5.885 7.265 ;
      RECT 5.085 7.565 5.885 8.365 ;
      RECT 5.085 9.765 5.885 10.565 ;
      RECT 7.035 9.465 7.835 9.765 ;
  END
END diff_pair_p_w2p58_l0p5_f4_rows1_d1_m3_rw0p485

END LIBRARY
