# a made-up cell whose only signal pin lies wholly under a Metal2 obstruction
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ve_buried_x1
  CLASS CORE ;
  FOREIGN ve_buried_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.560 1.680 1.360 1.890 ;
    END
  END A
  OBS
      LAYER Metal1 ;
        RECT 0.200 1.100 1.720 1.400 ;
        RECT 0.200 2.170 1.720 2.470 ;
        RECT 0.200 1.400 0.280 2.170 ;
        RECT 1.640 1.400 1.720 2.170 ;
      LAYER Metal2 ;
        RECT 0.000 0.500 1.920 3.280 ;
  END
END ve_buried_x1

END LIBRARY
