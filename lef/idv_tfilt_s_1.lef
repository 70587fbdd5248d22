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
        RECT 8.595 1.46 8.825 2.64 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 15.345 0.73 15.345 2.14 15.31 2.14 15.31 3.32 15.54 3.32 15.54 2.14 15.505 2.14 15.505 0.73 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 15.84 4 ;
        POLYGON 1.865 2.48 1.865 2.64 1.915 2.64 1.915 3.78 2.075 3.78 2.075 2.64 2.125 2.64 2.125 2.48 ;
        RECT 5.865 2.77 6.025 3.78 ;
        RECT 9.025 2.43 9.185 3.78 ;
        POLYGON 12.925 2.82 12.925 2.98 12.975 2.98 12.975 3.78 13.135 3.78 13.135 2.98 13.185 2.98 13.185 2.82 ;
        POLYGON 14.505 2.82 14.505 2.98 14.555 2.98 14.555 3.78 14.715 3.78 14.715 2.98 14.765 2.98 14.765 2.82 ;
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
        RECT 13.765 0 13.925 1.33 ;
        RECT 14.555 0 14.715 1.33 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 4.68 1.75 4.68 2.755 4.655 2.755 4.655 3.045 4.865 3.045 4.865 2.755 4.84 2.755 4.84 1.75 ;
      POLYGON 5.47 1.75 5.47 2.755 5.445 2.755 5.445 3.045 5.655 3.045 5.655 2.755 5.63 2.755 5.63 1.75 ;
      POLYGON 8.185 0.78 8.185 0.94 8.235 0.94 8.235 2.755 8.21 2.755 8.21 3.045 8.42 3.045 8.42 2.755 8.395 2.755 8.395 0.94 8.445 0.94 8.445 0.78 ;
      POLYGON 9.42 1.75 9.42 2.755 9.395 2.755 9.395 3.045 9.605 3.045 9.605 2.755 9.58 2.755 9.58 1.75 ;
      POLYGON 7.445 0.44 7.445 3.03 7.605 3.03 7.605 0.6 8.63 0.6 8.63 1.28 10.21 1.28 10.21 2.01 10.37 2.01 10.37 1.12 8.79 1.12 8.79 0.44 ;
      POLYGON 4.235 0.78 4.235 0.94 4.285 0.94 4.285 3.16 3.26 3.16 3.26 2.14 1.73 2.14 1.73 1.8 1.47 1.8 1.47 2.14 0.94 2.14 0.94 1.8 0.68 1.8 0.68 1.96 0.73 1.96 0.73 2.3 3.1 2.3 3.1 3.32 4.445 3.32 4.445 0.94 4.495 0.94 4.495 0.78 ;
      POLYGON 1.125 0.73 1.125 1.46 0.335 1.46 0.335 3.32 0.495 3.32 0.495 1.62 2.26 1.62 2.26 1.96 2.52 1.96 2.52 1.62 3.05 1.62 3.05 1.96 3.31 1.96 3.31 1.8 3.26 1.8 3.26 1.46 1.285 1.46 1.285 0.73 ;
      POLYGON 3.495 0.44 3.495 2.82 3.445 2.82 3.445 2.98 3.705 2.98 3.705 2.82 3.655 2.82 3.655 0.6 4.68 0.6 4.68 1.28 6.26 1.28 6.26 2.01 6.42 2.01 6.42 1.28 7.05 1.28 7.05 2.01 7.21 2.01 7.21 1.12 4.84 1.12 4.84 0.44 ;
      POLYGON 10.605 0.73 10.605 2.69 10.765 2.69 10.765 1.62 13.37 1.62 13.37 2.01 13.53 2.01 13.53 1.46 10.765 1.46 10.765 0.73 ;
      RECT 12.95 0.645 13.16 1.075 ;
      POLYGON 10.95 1.8 10.95 1.96 11 1.96 11 2.3 12.95 2.3 12.95 2.365 12.975 2.365 12.975 2.64 13.765 2.64 13.765 3.03 13.925 3.03 13.925 2.64 15.11 2.64 15.11 1.96 15.16 1.96 15.16 1.8 14.9 1.8 14.9 1.96 14.95 1.96 14.95 2.48 13.16 2.48 13.16 2.075 12.79 2.075 12.79 1.8 12.53 1.8 12.53 2.14 12 2.14 12 1.8 11.74 1.8 11.74 2.14 11.21 2.14 11.21 1.8 ;
    LAYER Metal2 ;
      RECT 12.955 0.715 13.155 2.365 ;
      RECT 4.615 2.8 9.645 3 ;
  END
END idv_tfilt_s_1

END LIBRARY
