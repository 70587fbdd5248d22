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
        POLYGON 1.89 0.78 1.89 1.8 1.69 1.8 1.69 1.75 1.53 1.75 1.53 1.8 0.9 1.8 0.9 1.75 0.74 1.75 0.74 2.01 0.9 2.01 0.9 1.96 1.53 1.96 1.53 2.01 1.69 2.01 1.69 1.96 2.12 1.96 2.12 0.78 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 2.32 0.78 2.32 2.01 2.48 2.01 2.48 0.94 3.11 0.94 3.11 1.28 3.9 1.28 3.9 2.01 4.06 2.01 4.06 1.96 4.26 1.96 4.26 2.3 4.49 2.3 4.49 1.12 3.27 1.12 3.27 0.78 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 3.11 1.46 3.11 2.01 3.27 2.01 3.27 1.96 3.47 1.96 3.47 2.64 3.7 2.64 3.7 1.46 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 2.665 1.12 2.665 1.28 2.68 1.28 2.68 2.48 2.665 2.48 2.665 2.64 2.925 2.64 2.925 2.48 2.91 2.48 2.91 1.28 2.925 1.28 2.925 1.12 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        POLYGON 1.085 2.82 1.085 2.98 1.135 2.98 1.135 3.78 1.295 3.78 1.295 2.98 1.345 2.98 1.345 2.82 ;
        RECT 4.295 2.77 4.455 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        POLYGON 1.135 0 1.135 0.78 1.085 0.78 1.085 0.94 1.345 0.94 1.345 0.78 1.295 0.78 1.295 0 ;
        POLYGON 4.295 0 4.295 0.78 4.245 0.78 4.245 0.94 4.505 0.94 4.505 0.78 4.455 0.78 4.455 0 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 1.53 0.44 1.53 1.12 0.505 1.12 0.505 1.07 0.345 1.07 0.345 1.33 0.505 1.33 0.505 1.28 1.69 1.28 1.69 0.6 3.455 0.6 3.455 0.94 3.715 0.94 3.715 0.78 3.665 0.78 3.665 0.44 ;
      POLYGON 0.345 2.43 0.345 2.69 0.505 2.69 0.505 2.64 1.925 2.64 1.925 2.98 3.715 2.98 3.715 2.82 2.085 2.82 2.085 2.48 0.505 2.48 0.505 2.43 ;
  END
END idv_mai3_1

END LIBRARY
