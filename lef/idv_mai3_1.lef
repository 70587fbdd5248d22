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
        POLYGON 2.68 0.78 2.68 1.96 3.11 1.96 3.11 2.01 3.27 2.01 3.27 1.96 3.9 1.96 3.9 2.01 4.06 2.01 4.06 1.75 3.9 1.75 3.9 1.8 3.27 1.8 3.27 1.75 3.11 1.75 3.11 1.8 2.91 1.8 2.91 0.78 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.53 0.78 1.53 1.12 0.31 1.12 0.31 2.3 0.54 2.3 0.54 1.96 0.74 1.96 0.74 2.01 0.9 2.01 0.9 1.28 1.69 1.28 1.69 0.94 2.32 0.94 2.32 2.01 2.48 2.01 2.48 0.78 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.1 1.46 1.1 2.64 1.33 2.64 1.33 1.96 1.53 1.96 1.53 2.01 1.69 2.01 1.69 1.75 1.53 1.75 1.53 1.8 1.33 1.8 1.33 1.46 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.875 1.12 1.875 1.28 1.89 1.28 1.89 2.48 1.875 2.48 1.875 2.64 2.135 2.64 2.135 2.48 2.12 2.48 2.12 1.28 2.135 1.28 2.135 1.12 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.345 2.77 0.505 3.78 ;
        POLYGON 3.455 2.82 3.455 2.98 3.505 2.98 3.505 3.78 3.665 3.78 3.665 2.98 3.715 2.98 3.715 2.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        POLYGON 0.345 0 0.345 0.78 0.295 0.78 0.295 0.94 0.555 0.94 0.555 0.78 0.505 0.78 0.505 0 ;
        POLYGON 3.505 0 3.505 0.78 3.455 0.78 3.455 0.94 3.715 0.94 3.715 0.78 3.665 0.78 3.665 0 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 1.135 0.44 1.135 0.78 1.085 0.78 1.085 0.94 1.345 0.94 1.345 0.6 3.11 0.6 3.11 1.28 4.295 1.28 4.295 1.33 4.455 1.33 4.455 1.07 4.295 1.07 4.295 1.12 3.27 1.12 3.27 0.44 ;
      POLYGON 4.295 2.43 4.295 2.48 2.715 2.48 2.715 2.82 1.085 2.82 1.085 2.98 2.875 2.98 2.875 2.64 4.295 2.64 4.295 2.69 4.455 2.69 4.455 2.43 ;
  END
END idv_mai3_1

END LIBRARY
