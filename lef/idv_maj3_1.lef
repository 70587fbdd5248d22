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
        POLYGON 3.28 0.78 3.28 1.62 3.35 1.62 3.35 1.96 4.745 1.96 4.745 1.8 3.51 1.8 3.51 0.78 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.375 1.75 1.375 1.8 1.305 1.8 1.305 2.64 2.165 2.64 2.165 2.98 3.115 2.98 3.115 1.75 2.955 1.75 2.955 2.82 2.325 2.82 2.325 2.48 1.535 2.48 1.535 1.75 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.095 1.46 2.325 2.3 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.12 0.78 0.12 1.62 0.19 1.62 0.19 2.69 0.35 2.69 0.35 1.28 0.4 1.28 0.4 1.12 0.35 1.12 0.35 0.78 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.98 2.77 1.14 3.78 ;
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
        POLYGON 4.14 0 4.14 1.12 4.09 1.12 4.09 1.28 4.35 1.28 4.35 1.12 4.3 1.12 4.3 0 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 1.77 0.44 1.77 0.78 1.72 0.78 1.72 0.94 1.98 0.94 1.98 0.6 3.745 0.6 3.745 1.62 5.09 1.62 5.09 1.07 4.93 1.07 4.93 1.46 3.905 1.46 3.905 0.44 ;
      POLYGON 4.93 2.43 4.93 2.48 3.745 2.48 3.745 3.16 1.98 3.16 1.98 2.82 1.72 2.82 1.72 2.98 1.77 2.98 1.77 3.32 3.905 3.32 3.905 2.64 4.93 2.64 4.93 2.69 5.09 2.69 5.09 2.43 ;
      POLYGON 2.56 1.07 2.56 1.12 0.585 1.12 0.585 2.01 0.745 2.01 0.745 1.28 2.56 1.28 2.56 2.48 2.51 2.48 2.51 2.64 2.77 2.64 2.77 2.48 2.72 2.48 2.72 1.07 ;
  END
END idv_maj3_1

END LIBRARY
