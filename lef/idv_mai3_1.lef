# ------------------------------------------------------------------
# idv_mai3_1.lef    written by identicalvoter.layout.lef
# ------------------------------------------------------------------

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO idv_mai3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN idv_mai3_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.705 0.44 0.705 1.8 0.69 1.8 0.69 1.96 0.95 1.96 0.95 1.62 2.27 1.62 2.27 1.96 2.53 1.96 2.53 1.8 2.48 1.8 2.48 1.46 0.935 1.46 0.935 0.44 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 3.11 1.75 3.11 2.14 1.74 2.14 1.74 1.8 1.48 1.8 1.48 2.14 0.705 2.14 0.705 3.32 0.935 3.32 0.935 2.3 3.27 2.3 3.27 1.75 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 4.26 1.46 4.26 1.8 4.06 1.8 4.06 1.75 3.9 1.75 3.9 2.01 4.06 2.01 4.06 1.96 4.26 1.96 4.26 2.64 4.49 2.64 4.49 1.46 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 3.505 1.07 3.505 1.46 3.47 1.46 3.47 2.64 3.505 2.64 3.505 2.69 3.665 2.69 3.665 2.64 3.7 2.64 3.7 1.46 3.665 1.46 3.665 1.07 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.345 2.43 0.505 3.78 ;
        POLYGON 1.875 2.82 1.875 2.98 1.925 2.98 1.925 3.78 2.085 3.78 2.085 2.98 2.135 2.98 2.135 2.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        POLYGON 1.925 0 1.925 0.78 1.875 0.78 1.875 0.94 2.135 0.94 2.135 0.78 2.085 0.78 2.085 0 ;
        RECT 0.345 0 0.505 0.99 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 3.11 0.44 3.11 1.12 1.295 1.12 1.295 0.73 1.135 0.73 1.135 1.28 3.27 1.28 3.27 0.6 4.295 0.6 4.295 0.99 4.455 0.99 4.455 0.44 ;
      POLYGON 1.135 2.48 1.135 3.03 1.295 3.03 1.295 2.64 3.11 2.64 3.11 3.32 4.455 3.32 4.455 2.98 4.505 2.98 4.505 2.82 4.245 2.82 4.245 3.16 3.27 3.16 3.27 2.48 ;
  END
END idv_mai3_1

END LIBRARY
