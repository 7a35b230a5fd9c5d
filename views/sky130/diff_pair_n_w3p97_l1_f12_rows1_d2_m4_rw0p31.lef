VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO diff_pair_n_w3p97_l1_f12_rows1_d2_m4_rw0p31
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 39.050 BY 14.830 ;
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 18.925 8.425 20.125 9.625 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 18.925 9.925 20.125 11.125 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 18.925 12.925 20.125 14.125 ;
    END
  END s
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 18.925 2.235 20.125 3.435 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 18.925 0.735 20.125 1.935 ;
    END
  END gb
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.165 38.925 0.395 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.125 0.195 38.925 0.365 ;
      RECT 0.125 3.240 3.050 3.410 ;
      RECT 0.125 4.305 1.050 8.035 ;
      RECT 0.125 4.305 2.330 8.035 ;
      RECT 0.125 14.465 38.925 14.635 ;
      RECT 0.195 0.195 0.365 14.635 ;
      RECT 0.880 4.305 1.050 8.035 ;
      RECT 2.160 4.305 2.330 8.035 ;
      RECT 3.440 5.325 3.610 7.015 ;
      RECT 4.640 3.780 10.090 3.950 ;
      RECT 4.720 4.475 4.890 7.865 ;
      RECT 6.000 4.475 6.170 7.865 ;
      RECT 7.280 4.475 7.450 7.865 ;
      RECT 8.560 4.475 8.730 7.865 ;
      RECT 9.840 4.475 10.010 7.865 ;
      RECT 11.120 4.475 11.290 7.865 ;
      RECT 12.320 3.780 17.770 3.950 ;
      RECT 12.400 4.475 12.570 7.865 ;
      RECT 13.680 4.475 13.850 7.865 ;
      RECT 14.960 4.475 15.130 7.865 ;
      RECT 16.240 4.475 16.410 7.865 ;
      RECT 17.520 4.475 17.690 7.865 ;
      RECT 18.800 5.325 18.970 7.015 ;
      RECT 19.360 3.780 19.690 3.950 ;
      RECT 19.440 0.125 19.610 3.950 ;
      RECT 20.080 5.325 20.250 7.015 ;
      RECT 21.280 3.780 26.730 3.950 ;
      RECT 21.360 4.475 21.530 7.865 ;
      RECT 22.640 4.475 22.810 7.865 ;
      RECT 23.920 4.475 24.090 7.865 ;
      RECT 25.200 4.475 25.370 7.865 ;
      RECT 26.480 4.475 26.650 7.865 ;
      RECT 27.760 4.475 27.930 7.865 ;
      RECT 28.960 3.780 34.410 3.950 ;
      RECT 29.040 4.475 29.210 7.865 ;
      RECT 30.320 4.475 30.490 7.865 ;
      RECT 31.600 4.475 31.770 7.865 ;
      RECT 32.880 4.475 33.050 7.865 ;
      RECT 34.160 4.475 34.330 7.865 ;
      RECT 35.440 5.325 35.610 7.015 ;
      RECT 36.000 3.240 38.925 3.410 ;
      RECT 36.720 4.305 36.890 8.035 ;
      RECT 36.720 4.305 38.925 8.035 ;
      RECT 38.000 4.305 38.170 8.035 ;
      RECT 38.000 4.305 38.925 8.035 ;
      RECT 38.685 0.195 38.855 14.635 ;
    LAYER met1 ;
      RECT 0.125 14.435 38.925 14.665 ;
      RECT 0.165 0.195 0.395 14.635 ;
      RECT 3.395 5.485 3.655 12.655 ;
      RECT 4.640 3.735 10.090 3.995 ;
      RECT 4.675 4.585 4.935 12.655 ;
      RECT 5.955 4.585 6.215 12.655 ;
      RECT 7.235 0.705 7.495 3.995 ;
      RECT 7.235 4.585 7.495 12.655 ;
      RECT 8.515 4.585 8.775 12.655 ;
      RECT 9.795 4.585 10.055 12.655 ;
      RECT 11.075 4.585 11.335 12.655 ;
      RECT 12.320 3.735 17.770 3.995 ;
      RECT 12.355 4.585 12.615 12.655 ;
      RECT 13.635 4.585 13.895 12.655 ;
      RECT 14.915 0.705 15.175 3.995 ;
      RECT 14.915 4.585 15.175 12.655 ;
      RECT 16.195 4.585 16.455 12.655 ;
      RECT 17.475 4.585 17.735 12.655 ;
      RECT 18.755 5.485 19.015 12.655 ;
      RECT 20.035 5.485 20.295 12.655 ;
      RECT 21.280 3.735 26.730 3.995 ;
      RECT 21.315 4.585 21.575 12.655 ;
      RECT 22.595 4.585 22.855 12.655 ;
      RECT 23.875 0.705 24.135 3.995 ;
      RECT 23.875 4.585 24.135 12.655 ;
      RECT 25.155 4.585 25.415 12.655 ;
      RECT 26.435 4.585 26.695 12.655 ;
      RECT 27.715 4.585 27.975 12.655 ;
      RECT 28.960 3.735 34.410 3.995 ;
      RECT 28.995 4.585 29.255 12.655 ;
      RECT 30.275 4.585 30.535 12.655 ;
      RECT 31.555 0.705 31.815 3.995 ;
      RECT 31.555 4.585 31.815 12.655 ;
      RECT 32.835 4.585 33.095 12.655 ;
      RECT 34.115 4.585 34.375 12.655 ;
      RECT 35.395 5.485 35.655 12.655 ;
      RECT 38.655 0.195 38.885 14.635 ;
    LAYER met2 ;
      RECT 0.705 8.425 38.345 9.625 ;
      RECT 0.705 9.925 38.345 11.125 ;
      RECT 0.705 11.425 38.345 12.625 ;
      RECT 7.235 0.735 31.815 1.935 ;
      RECT 7.235 2.235 31.815 3.435 ;
      RECT 10.605 12.625 11.805 12.925 ;
      RECT 10.605 12.925 28.445 14.125 ;
      RECT 18.925 0.735 20.125 1.935 ;
      RECT 18.925 2.235 20.125 3.435 ;
      RECT 18.925 8.425 20.125 9.625 ;
      RECT 18.925 9.925 20.125 11.125 ;
      RECT 18.925 12.925 20.125 14.125 ;
      RECT 27.245 12.625 28.445 12.925 ;
    LAYER met3 ;
      RECT 18.925 0.735 20.125 1.935 ;
      RECT 18.925 2.235 20.125 3.435 ;
      RECT 18.925 8.425 20.125 9.625 ;
      RECT 18.925 9.925 20.125 11.125 ;
      RECT 18.925 12.925 20.125 14.125 ;
  END
END diff_pair_n_w3p97_l1_f12_rows1_d2_m4_rw0p31

END LIBRARY
