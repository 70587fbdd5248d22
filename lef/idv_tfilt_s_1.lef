# ------------------------------------------------------------------
# idv_tfilt_s_1.lef    written by identicalvoter.layout.lef
# ------------------------------------------------------------------

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO idv_tfilt_s_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN idv_tfilt_s_1 0 0 ;
  SIZE 15.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 8.63 1.46 8.63 2.01 8.79 2.01 8.79 1.62 9.815 1.62 9.815 2.3 10.175 2.3 10.175 3.32 10.405 3.32 10.405 2.14 9.975 2.14 9.975 1.46 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 15.31 0.44 15.31 1.62 15.345 1.62 15.345 2.69 15.505 2.69 15.505 1.62 15.54 1.62 15.54 0.44 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 15.84 4 ;
        POLYGON 1.865 2.82 1.865 2.98 1.915 2.98 1.915 3.78 2.075 3.78 2.075 2.98 2.125 2.98 2.125 2.82 ;
        RECT 5.865 2.77 6.025 3.78 ;
        RECT 9.025 2.43 9.185 3.78 ;
        POLYGON 12.925 2.82 12.925 2.98 12.975 2.98 12.975 3.78 13.135 3.78 13.135 2.98 13.185 2.98 13.185 2.82 ;
        RECT 14.555 2.77 14.715 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.84 0.22 ;
        POLYGON 5.075 0 5.075 0.78 5.025 0.78 5.025 0.94 5.285 0.94 5.285 0.78 5.235 0.78 5.235 0 ;
        POLYGON 5.865 0 5.865 0.78 5.815 0.78 5.815 0.94 6.075 0.94 6.075 0.78 6.025 0.78 6.025 0 ;
        POLYGON 9.025 0 9.025 0.78 8.975 0.78 8.975 0.94 9.235 0.94 9.235 0.78 9.185 0.78 9.185 0 ;
        RECT 1.915 0 2.075 0.99 ;
        RECT 2.705 0 2.865 0.99 ;
        RECT 13.765 0 13.925 0.99 ;
        RECT 14.555 0 14.715 0.99 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 4.68 1.75 4.68 2.415 4.655 2.415 4.655 2.705 4.865 2.705 4.865 2.415 4.84 2.415 4.84 1.75 ;
      POLYGON 5.47 1.75 5.47 2.415 5.445 2.415 5.445 2.705 5.655 2.705 5.655 2.415 5.63 2.415 5.63 1.75 ;
      POLYGON 9.37 1.8 9.37 1.96 9.42 1.96 9.42 2.415 9.395 2.415 9.395 2.705 9.605 2.705 9.605 2.415 9.58 2.415 9.58 1.96 9.63 1.96 9.63 1.8 ;
      POLYGON 8.185 0.78 8.185 0.94 8.235 0.94 8.235 2.345 8.21 2.345 8.21 2.775 8.42 2.775 8.42 2.345 8.395 2.345 8.395 0.94 8.445 0.94 8.445 0.78 ;
      POLYGON 7.445 0.44 7.445 2.69 7.605 2.69 7.605 0.6 8.63 0.6 8.63 1.28 10.21 1.28 10.21 1.8 10.16 1.8 10.16 1.96 10.42 1.96 10.42 1.8 10.37 1.8 10.37 1.12 8.79 1.12 8.79 0.44 ;
      RECT 0.705 1.665 0.915 2.095 ;
      RECT 1.495 1.665 1.705 2.095 ;
      POLYGON 4.235 0.78 4.235 0.94 4.285 0.94 4.285 1.735 4.26 1.735 4.26 2.025 4.285 2.025 4.285 2.69 4.445 2.69 4.445 2.025 4.47 2.025 4.47 1.735 4.445 1.735 4.445 0.94 4.495 0.94 4.495 0.78 ;
      POLYGON 1.125 0.73 1.125 2.48 0.73 2.48 0.73 2.82 0.495 2.82 0.495 2.77 0.335 2.77 0.335 3.03 0.495 3.03 0.495 2.98 0.89 2.98 0.89 2.64 3.26 2.64 3.26 1.96 3.31 1.96 3.31 1.8 3.05 1.8 3.05 1.96 3.1 1.96 3.1 2.48 2.47 2.48 2.47 1.75 2.31 1.75 2.31 2.48 1.285 2.48 1.285 0.73 ;
      POLYGON 3.495 0.44 3.495 3.03 3.655 3.03 3.655 0.6 4.68 0.6 4.68 1.28 6.26 1.28 6.26 2.01 6.42 2.01 6.42 1.28 7.05 1.28 7.05 1.8 7 1.8 7 1.96 7.26 1.96 7.26 1.8 7.21 1.8 7.21 1.12 4.84 1.12 4.84 0.44 ;
      POLYGON 10.605 1.07 10.605 2.69 10.765 2.69 10.765 2.3 12.185 2.3 12.185 2.64 13.53 2.64 13.53 1.96 13.58 1.96 13.58 1.8 13.32 1.8 13.32 1.96 13.37 1.96 13.37 2.48 12.345 2.48 12.345 2.14 10.765 2.14 10.765 1.07 ;
      POLYGON 12.975 1.07 12.975 1.46 11.16 1.46 11.16 1.12 11 1.12 11 1.8 10.95 1.8 10.95 1.96 11.21 1.96 11.21 1.62 11.74 1.62 11.74 1.96 12 1.96 12 1.62 12.58 1.62 12.58 2.01 12.74 2.01 12.74 1.62 13.765 1.62 13.765 3.03 13.925 3.03 13.925 1.62 14.9 1.62 14.9 1.96 15.16 1.96 15.16 1.8 15.11 1.8 15.11 1.46 13.135 1.46 13.135 1.07 ;
    LAYER Metal2 ;
      RECT 0.665 1.78 4.51 1.98 ;
      RECT 4.615 2.46 9.645 2.66 ;
  END
END idv_tfilt_s_1

END LIBRARY
