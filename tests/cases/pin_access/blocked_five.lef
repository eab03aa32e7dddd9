# a second met1 OBS blocks a fifth track
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO blocked_five
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SITE uctox_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.210 0.805 1.750 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
  OBS
      LAYER met1 ;
        RECT 0.185 0.440 1.255 0.670 ;
        RECT 0.185 2.290 1.255 3.630 ;
  END
END blocked_five

END LIBRARY
