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
        POLYGON 1.48 1.8 1.48 1.96 2.68 1.96 2.68 2.98 2.91 2.98 2.91 1.8 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.705 0.78 0.705 1.8 0.69 1.8 0.69 1.96 0.95 1.96 0.95 1.62 3.11 1.62 3.11 2.01 3.27 2.01 3.27 1.46 0.935 1.46 0.935 0.78 ;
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
        POLYGON 3.455 1.12 3.455 1.28 3.47 1.28 3.47 2.48 3.455 2.48 3.455 2.64 3.715 2.64 3.715 2.48 3.7 2.48 3.7 1.28 3.715 1.28 3.715 1.12 ;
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
      POLYGON 1.135 0.73 1.135 1.28 2.875 1.28 2.875 0.94 4.505 0.94 4.505 0.78 2.715 0.78 2.715 1.12 1.295 1.12 1.295 0.73 ;
      POLYGON 1.135 2.43 1.135 2.69 1.295 2.69 1.295 2.64 2.32 2.64 2.32 3.32 4.455 3.32 4.455 2.98 4.505 2.98 4.505 2.82 4.245 2.82 4.245 3.16 2.48 3.16 2.48 2.48 1.295 2.48 1.295 2.43 ;
  END
END idv_mai3_1

END LIBRARY
