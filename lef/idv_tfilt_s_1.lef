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
        POLYGON 8.63 1.75 8.63 3.16 8.035 3.16 8.035 2.14 7.805 2.14 7.805 3.32 8.79 3.32 8.79 1.75 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 15.345 0.73 15.345 0.78 15.31 0.78 15.31 1.96 15.345 1.96 15.345 2.69 15.505 2.69 15.505 1.96 15.54 1.96 15.54 0.78 15.505 0.78 15.505 0.73 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 15.84 4 ;
        RECT 1.915 2.77 2.075 3.78 ;
        POLYGON 5.815 2.82 5.815 2.98 5.865 2.98 5.865 3.78 6.025 3.78 6.025 2.98 6.075 2.98 6.075 2.82 ;
        POLYGON 8.975 2.48 8.975 2.64 9.025 2.64 9.025 3.78 9.185 3.78 9.185 2.64 9.235 2.64 9.235 2.48 ;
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
        POLYGON 1.125 0 1.125 0.78 1.075 0.78 1.075 0.94 1.335 0.94 1.335 0.78 1.285 0.78 1.285 0 ;
        POLYGON 2.705 0 2.705 0.78 2.655 0.78 2.655 0.94 2.915 0.94 2.915 0.78 2.865 0.78 2.865 0 ;
        POLYGON 9.025 0 9.025 0.78 8.975 0.78 8.975 0.94 9.235 0.94 9.235 0.78 9.185 0.78 9.185 0 ;
        POLYGON 13.765 0 13.765 0.78 13.715 0.78 13.715 0.94 13.975 0.94 13.975 0.78 13.925 0.78 13.925 0 ;
        POLYGON 14.555 0 14.555 0.78 14.505 0.78 14.505 0.94 14.765 0.94 14.765 0.78 14.715 0.78 14.715 0 ;
        RECT 5.075 0 5.235 0.99 ;
        RECT 5.865 0 6.025 1.33 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.655 1.665 4.865 2.095 ;
      POLYGON 5.445 1.665 5.445 1.8 5.42 1.8 5.42 1.96 5.445 1.96 5.445 2.095 5.655 2.095 5.655 1.96 5.68 1.96 5.68 1.8 5.655 1.8 5.655 1.665 ;
      POLYGON 9.395 1.665 9.395 1.8 9.37 1.8 9.37 1.96 9.395 1.96 9.395 2.095 9.605 2.095 9.605 1.96 9.63 1.96 9.63 1.8 9.605 1.8 9.605 1.665 ;
      POLYGON 8.185 0.78 8.185 0.94 8.235 0.94 8.235 1.735 8.21 1.735 8.21 2.025 8.235 2.025 8.235 2.69 8.395 2.69 8.395 2.025 8.42 2.025 8.42 1.735 8.395 1.735 8.395 0.94 8.445 0.94 8.445 0.78 ;
      POLYGON 7.445 0.44 7.445 2.69 7.605 2.69 7.605 0.6 8.63 0.6 8.63 1.28 10.21 1.28 10.21 1.8 10.16 1.8 10.16 1.96 10.42 1.96 10.42 1.8 10.37 1.8 10.37 1.12 8.79 1.12 8.79 0.44 ;
      POLYGON 0.68 1.8 0.68 1.96 0.73 1.96 0.73 2.415 0.705 2.415 0.705 2.705 0.915 2.705 0.915 2.415 0.89 2.415 0.89 1.96 0.94 1.96 0.94 1.8 ;
      POLYGON 1.47 1.8 1.47 1.96 1.52 1.96 1.52 2.415 1.495 2.415 1.495 2.705 1.705 2.705 1.705 2.415 1.68 2.415 1.68 1.96 1.73 1.96 1.73 1.8 ;
      POLYGON 4.285 0.73 4.285 2.345 4.26 2.345 4.26 2.48 4.235 2.48 4.235 2.64 4.26 2.64 4.26 2.775 4.47 2.775 4.47 2.64 4.495 2.64 4.495 2.48 4.47 2.48 4.47 2.345 4.445 2.345 4.445 0.73 ;
      POLYGON 1.915 0.73 1.915 1.12 0.335 1.12 0.335 3.03 0.495 3.03 0.495 1.28 2.31 1.28 2.31 1.8 2.26 1.8 2.26 1.96 2.52 1.96 2.52 1.8 2.47 1.8 2.47 1.28 3.1 1.28 3.1 1.8 3.05 1.8 3.05 1.96 3.31 1.96 3.31 1.8 3.26 1.8 3.26 1.12 2.075 1.12 2.075 0.73 ;
      POLYGON 3.495 0.73 3.495 3.32 5.63 3.32 5.63 2.64 7.21 2.64 7.21 1.96 7.26 1.96 7.26 1.8 7 1.8 7 1.96 7.05 1.96 7.05 2.48 6.42 2.48 6.42 1.96 6.47 1.96 6.47 1.8 6.21 1.8 6.21 1.96 6.26 1.96 6.26 2.48 5.47 2.48 5.47 3.16 3.655 3.16 3.655 0.73 ;
      POLYGON 10.605 1.07 10.605 2.48 10.555 2.48 10.555 2.64 10.605 2.64 10.605 3.32 11.555 3.32 11.555 2.64 13.53 2.64 13.53 1.96 13.58 1.96 13.58 1.8 13.32 1.8 13.32 1.96 13.37 1.96 13.37 2.48 11.395 2.48 11.395 3.16 10.765 3.16 10.765 2.64 10.815 2.64 10.815 2.48 10.765 2.48 10.765 1.07 ;
      POLYGON 12.925 0.78 12.925 1.12 11 1.12 11 1.8 10.95 1.8 10.95 1.96 11.21 1.96 11.21 1.8 11.16 1.8 11.16 1.28 11.79 1.28 11.79 1.8 11.74 1.8 11.74 1.96 12 1.96 12 1.8 11.95 1.8 11.95 1.28 12.58 1.28 12.58 1.8 12.53 1.8 12.53 1.96 12.79 1.96 12.79 1.8 12.74 1.8 12.74 1.28 13.765 1.28 13.765 3.03 13.925 3.03 13.925 1.28 14.95 1.28 14.95 2.01 15.11 2.01 15.11 1.12 13.185 1.12 13.185 0.78 ;
    LAYER Metal2 ;
      RECT 4.615 1.78 9.645 1.98 ;
      RECT 0.665 2.46 4.51 2.66 ;
  END
END idv_tfilt_s_1

END LIBRARY
