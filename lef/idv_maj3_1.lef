# ------------------------------------------------------------------
# idv_maj3_1.lef    written by identicalvoter.layout.lef
# ------------------------------------------------------------------

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO idv_maj3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN idv_maj3_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.735 1.12 1.735 1.8 0.535 1.8 0.535 1.96 1.735 1.96 1.735 2.3 1.965 2.3 1.965 1.12 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 3.71 0.44 3.71 1.46 3.115 1.46 3.115 0.78 2.165 0.78 2.165 2.01 2.325 2.01 2.325 0.94 2.955 0.94 2.955 1.62 3.695 1.62 3.695 1.96 3.955 1.96 3.955 1.8 3.94 1.8 3.94 0.44 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 4.5 0.44 4.5 1.46 4.14 1.46 4.14 2.14 3.165 2.14 3.165 1.8 2.905 1.8 2.905 1.96 2.955 1.96 2.955 2.3 4.3 2.3 4.3 1.62 4.73 1.62 4.73 0.44 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 4.93 1.07 4.93 2.14 4.895 2.14 4.895 3.32 5.125 3.32 5.125 2.14 5.09 2.14 5.09 1.07 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        POLYGON 0.93 2.82 0.93 2.98 0.98 2.98 0.98 3.78 1.14 3.78 1.14 2.98 1.19 2.98 1.19 2.82 ;
        POLYGON 4.09 2.82 4.09 2.98 4.14 2.98 4.14 3.78 4.3 3.78 4.3 2.98 4.35 2.98 4.35 2.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        POLYGON 0.98 0 0.98 0.78 0.93 0.78 0.93 0.94 1.19 0.94 1.19 0.78 1.14 0.78 1.14 0 ;
        RECT 4.14 0 4.3 0.99 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 1.375 0.44 1.375 1.46 0.4 1.46 0.4 1.12 0.14 1.12 0.14 1.28 0.19 1.28 0.19 1.62 1.535 1.62 1.535 0.6 3.35 0.6 3.35 0.99 3.51 0.99 3.51 0.44 ;
      POLYGON 0.19 2.43 0.19 2.69 0.35 2.69 0.35 2.64 2.165 2.64 2.165 2.98 3.56 2.98 3.56 2.82 2.325 2.82 2.325 2.48 0.35 2.48 0.35 2.43 ;
      POLYGON 2.51 1.12 2.51 1.28 2.56 1.28 2.56 2.48 2.51 2.48 2.51 2.64 4.695 2.64 4.695 1.96 4.745 1.96 4.745 1.8 4.485 1.8 4.485 1.96 4.535 1.96 4.535 2.48 2.72 2.48 2.72 1.28 2.77 1.28 2.77 1.12 ;
  END
END idv_maj3_1

END LIBRARY
