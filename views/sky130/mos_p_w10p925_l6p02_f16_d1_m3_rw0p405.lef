VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mos_p_w10p925_l6p02_f16_d1_m3_rw0p405
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 116.455 BY 15.880 ;
  PIN d
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 58.240 13.095 59.040 13.895 ;
    END
  END d
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 58.240 14.195 59.040 14.995 ;
    END
  END s
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.855 0.910 1.655 1.710 ;
    END
  END g
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.265 116.275 0.495 ;
    END
  END b
  OBS
    LAYER li1 ;
      RECT 0.180 0.295 116.275 0.465 ;
      RECT 0.180 0.955 5.255 1.125 ;
      RECT 0.180 1.925 2.025 12.795 ;
      RECT 0.180 15.410 116.275 15.580 ;
      RECT 0.295 0.295 0.465 15.580 ;
      RECT 1.855 1.925 2.025 12.795 ;
      RECT 8.155 4.645 8.325 10.075 ;
      RECT 14.375 1.495 102.905 1.665 ;
      RECT 14.455 1.925 14.625 12.795 ;
      RECT 20.755 1.925 20.925 12.795 ;
      RECT 27.055 1.925 27.225 12.795 ;
      RECT 33.355 1.925 33.525 12.795 ;
      RECT 39.655 1.925 39.825 12.795 ;
      RECT 45.955 1.925 46.125 12.795 ;
      RECT 52.255 1.925 52.425 12.795 ;
      RECT 58.555 1.925 58.725 12.795 ;
      RECT 64.855 1.925 65.025 12.795 ;
      RECT 71.155 1.925 71.325 12.795 ;
      RECT 77.455 1.925 77.625 12.795 ;
      RECT 83.755 1.925 83.925 12.795 ;
      RECT 90.055 1.925 90.225 12.795 ;
      RECT 96.355 1.925 96.525 12.795 ;
      RECT 102.655 1.925 102.825 12.795 ;
      RECT 108.955 4.645 109.125 10.075 ;
      RECT 112.025 0.955 116.275 1.125 ;
      RECT 115.255 1.925 115.425 12.795 ;
      RECT 115.255 1.925 116.275 12.795 ;
      RECT 115.985 0.295 116.155 15.580 ;
    LAYER met1 ;
      RECT 0.180 15.380 116.275 15.610 ;
      RECT 0.265 0.295 0.495 15.580 ;
      RECT 0.855 0.910 1.655 1.710 ;
      RECT 0.855 1.450 102.905 1.710 ;
      RECT 8.110 4.695 8.370 15.025 ;
      RECT 14.410 1.995 14.670 13.925 ;
      RECT 20.710 1.995 20.970 15.025 ;
      RECT 27.010 1.995 27.270 13.925 ;
      RECT 33.310 1.995 33.570 15.025 ;
      RECT 39.610 1.995 39.870 13.925 ;
      RECT 45.910 1.995 46.170 15.025 ;
      RECT 52.210 1.995 52.470 13.925 ;
      RECT 58.510 1.995 58.770 15.025 ;
      RECT 64.810 1.995 65.070 13.925 ;
      RECT 71.110 1.995 71.370 15.025 ;
      RECT 77.410 1.995 77.670 13.925 ;
      RECT 83.710 1.995 83.970 15.025 ;
      RECT 90.010 1.995 90.270 13.925 ;
      RECT 96.310 1.995 96.570 15.025 ;
      RECT 102.610 1.995 102.870 13.925 ;
      RECT 108.910 4.695 109.170 15.025 ;
      RECT 115.955 0.295 116.185 15.580 ;
    LAYER met2 ;
      RECT 0.855 0.910 1.655 1.710 ;
      RECT 1.680 13.095 115.600 13.895 ;
      RECT 1.680 14.195 115.600 14.995 ;
      RECT 58.240 13.095 59.040 13.895 ;
      RECT 58.240 14.195 59.040 14.995 ;
  END
END mos_p_w10p925_l6p02_f16_d1_m3_rw0p405

END LIBRARY
