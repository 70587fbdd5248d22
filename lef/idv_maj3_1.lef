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
        POLYGON 3.745 1.75 3.745 1.8 3.315 1.8 3.315 2.98 3.545 2.98 3.545 1.96 3.745 1.96 3.745 2.01 3.905 2.01 3.905 1.96 4.535 1.96 4.535 2.01 4.695 2.01 4.695 1.75 4.535 1.75 4.535 1.8 3.905 1.8 3.905 1.75 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 2.955 1.75 2.955 2.82 2.325 2.82 2.325 2.14 1.585 2.14 1.585 1.8 1.325 1.8 1.325 1.96 1.34 1.96 1.34 3.32 1.57 3.32 1.57 2.3 2.165 2.3 2.165 2.98 3.115 2.98 3.115 1.75 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.98 1.46 0.98 2.14 0.55 2.14 0.55 3.32 0.78 3.32 0.78 2.3 1.14 2.3 1.14 1.62 2.115 1.62 2.115 1.96 2.375 1.96 2.375 1.8 2.325 1.8 2.325 1.46 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.155 0.44 0.155 1.62 0.19 1.62 0.19 2.69 0.35 2.69 0.35 1.62 0.385 1.62 0.385 0.44 ;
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
        POLYGON 4.14 0 4.14 0.78 4.09 0.78 4.09 0.94 4.35 0.94 4.35 0.78 4.3 0.78 4.3 0 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 1.72 0.78 1.72 0.94 2.955 0.94 2.955 1.28 4.93 1.28 4.93 1.33 5.09 1.33 5.09 1.07 4.93 1.07 4.93 1.12 3.115 1.12 3.115 0.78 ;
      POLYGON 4.93 2.43 4.93 2.48 3.745 2.48 3.745 3.16 1.93 3.16 1.93 2.77 1.77 2.77 1.77 3.32 3.905 3.32 3.905 2.64 4.93 2.64 4.93 2.69 5.09 2.69 5.09 2.43 ;
      POLYGON 0.585 1.12 0.585 1.8 0.535 1.8 0.535 1.96 0.795 1.96 0.795 1.8 0.745 1.8 0.745 1.28 2.56 1.28 2.56 2.48 2.51 2.48 2.51 2.64 2.77 2.64 2.77 2.48 2.72 2.48 2.72 1.28 2.77 1.28 2.77 1.12 ;
  END
END idv_maj3_1

END LIBRARY
