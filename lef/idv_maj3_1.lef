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
        POLYGON 3.315 0.78 3.315 1.96 3.745 1.96 3.745 2.01 3.905 2.01 3.905 1.96 4.535 1.96 4.535 2.01 4.695 2.01 4.695 1.75 4.535 1.75 4.535 1.8 3.905 1.8 3.905 1.75 3.745 1.75 3.745 1.8 3.545 1.8 3.545 0.78 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.34 0.44 1.34 1.8 1.325 1.8 1.325 1.96 1.585 1.96 1.585 1.62 2.325 1.62 2.325 0.94 2.955 0.94 2.955 2.01 3.115 2.01 3.115 0.78 2.165 0.78 2.165 1.46 1.57 1.46 1.57 0.44 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.55 0.44 0.55 1.62 0.98 1.62 0.98 2.3 2.325 2.3 2.325 1.96 2.375 1.96 2.375 1.8 2.115 1.8 2.115 2.14 1.14 2.14 1.14 1.46 0.78 1.46 0.78 0.44 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.19 1.07 0.19 2.14 0.155 2.14 0.155 3.32 0.385 3.32 0.385 2.14 0.35 2.14 0.35 1.07 ;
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
        POLYGON 4.14 0 4.14 0.78 4.09 0.78 4.09 0.94 4.35 0.94 4.35 0.78 4.3 0.78 4.3 0 ;
        RECT 0.98 0 1.14 0.99 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 1.77 0.44 1.77 0.99 1.93 0.99 1.93 0.6 3.745 0.6 3.745 1.28 4.93 1.28 4.93 1.33 5.09 1.33 5.09 1.07 4.93 1.07 4.93 1.12 3.905 1.12 3.905 0.44 ;
      POLYGON 4.93 2.43 4.93 2.48 2.955 2.48 2.955 2.82 1.72 2.82 1.72 2.98 3.115 2.98 3.115 2.64 4.93 2.64 4.93 2.69 5.09 2.69 5.09 2.43 ;
      POLYGON 2.51 1.12 2.51 1.28 2.56 1.28 2.56 2.48 0.745 2.48 0.745 1.96 0.795 1.96 0.795 1.8 0.535 1.8 0.535 1.96 0.585 1.96 0.585 2.64 2.77 2.64 2.77 2.48 2.72 2.48 2.72 1.28 2.77 1.28 2.77 1.12 ;
  END
END idv_maj3_1

END LIBRARY
