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
        POLYGON 10.175 0.44 10.175 1.12 8.63 1.12 8.63 1.8 8.58 1.8 8.58 1.96 8.84 1.96 8.84 1.8 8.79 1.8 8.79 1.28 10.175 1.28 10.175 1.62 10.405 1.62 10.405 0.44 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 15.31 0.78 15.31 1.96 15.345 1.96 15.345 3.32 15.505 3.32 15.505 1.96 15.54 1.96 15.54 0.78 ;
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
        RECT 5.865 2.77 6.025 3.78 ;
        RECT 9.025 2.43 9.185 3.78 ;
        RECT 12.975 2.77 13.135 3.78 ;
        RECT 14.555 2.43 14.715 3.78 ;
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
        POLYGON 5.075 0 5.075 0.78 5.025 0.78 5.025 0.94 5.285 0.94 5.285 0.78 5.235 0.78 5.235 0 ;
        POLYGON 5.865 0 5.865 0.78 5.815 0.78 5.815 0.94 6.075 0.94 6.075 0.78 6.025 0.78 6.025 0 ;
        POLYGON 9.025 0 9.025 0.78 8.975 0.78 8.975 0.94 9.235 0.94 9.235 0.78 9.185 0.78 9.185 0 ;
        POLYGON 13.765 0 13.765 0.78 13.715 0.78 13.715 0.94 13.975 0.94 13.975 0.78 13.925 0.78 13.925 0 ;
        POLYGON 14.555 0 14.555 0.78 14.505 0.78 14.505 0.94 14.765 0.94 14.765 0.78 14.715 0.78 14.715 0 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 4.63 1.8 4.63 1.96 4.655 1.96 4.655 2.365 4.865 2.365 4.865 1.96 4.89 1.96 4.89 1.8 ;
      POLYGON 5.47 1.75 5.47 2.075 5.445 2.075 5.445 2.365 5.655 2.365 5.655 2.075 5.63 2.075 5.63 1.75 ;
      POLYGON 9.42 1.75 9.42 2.075 9.395 2.075 9.395 2.365 9.605 2.365 9.605 2.075 9.58 2.075 9.58 1.75 ;
      POLYGON 8.235 0.73 8.235 2.075 8.21 2.075 8.21 2.365 8.235 2.365 8.235 2.69 8.395 2.69 8.395 2.365 8.42 2.365 8.42 2.075 8.395 2.075 8.395 0.73 ;
      POLYGON 7.445 0.73 7.445 2.755 7.42 2.755 7.42 3.045 7.63 3.045 7.63 2.755 7.605 2.755 7.605 0.73 ;
      POLYGON 10.16 1.8 10.16 1.96 10.21 1.96 10.21 2.755 10.185 2.755 10.185 3.045 10.395 3.045 10.395 2.755 10.37 2.755 10.37 1.96 10.42 1.96 10.42 1.8 ;
      POLYGON 4.235 0.78 4.235 0.94 4.285 0.94 4.285 2.82 3.26 2.82 3.26 2.14 1.68 2.14 1.68 1.75 1.52 1.75 1.52 2.14 0.89 2.14 0.89 1.75 0.73 1.75 0.73 2.3 3.1 2.3 3.1 2.98 4.445 2.98 4.445 0.94 4.495 0.94 4.495 0.78 ;
      POLYGON 0.335 0.44 0.335 2.69 0.495 2.69 0.495 1.28 2.31 1.28 2.31 1.8 2.26 1.8 2.26 1.96 2.52 1.96 2.52 1.8 2.47 1.8 2.47 1.28 3.1 1.28 3.1 1.8 3.05 1.8 3.05 1.96 3.31 1.96 3.31 1.8 3.26 1.8 3.26 1.12 2.075 1.12 2.075 0.73 1.915 0.73 1.915 1.12 0.495 1.12 0.495 0.44 ;
      POLYGON 3.495 0.44 3.495 2.48 3.445 2.48 3.445 2.64 3.705 2.64 3.705 2.48 3.655 2.48 3.655 0.6 4.68 0.6 4.68 1.28 6.26 1.28 6.26 2.01 6.42 2.01 6.42 1.28 7.05 1.28 7.05 2.01 7.21 2.01 7.21 1.12 4.84 1.12 4.84 0.44 ;
      POLYGON 10.605 0.73 10.605 2.69 10.765 2.69 10.765 2.3 13.37 2.3 13.37 2.98 13.53 2.98 13.53 1.75 13.37 1.75 13.37 2.14 10.765 2.14 10.765 0.73 ;
      POLYGON 12.975 1.07 12.975 1.12 11 1.12 11 1.8 10.95 1.8 10.95 1.96 11.21 1.96 11.21 1.8 11.16 1.8 11.16 1.28 11.79 1.28 11.79 1.8 11.74 1.8 11.74 1.96 12 1.96 12 1.8 11.95 1.8 11.95 1.28 12.58 1.28 12.58 1.8 12.53 1.8 12.53 1.96 12.79 1.96 12.79 1.8 12.74 1.8 12.74 1.28 12.975 1.28 12.975 1.33 13.135 1.33 13.135 1.28 13.765 1.28 13.765 3.03 13.925 3.03 13.925 1.28 14.95 1.28 14.95 2.64 15.11 2.64 15.11 1.12 13.135 1.12 13.135 1.07 ;
    LAYER Metal2 ;
      RECT 4.615 2.12 9.645 2.32 ;
      RECT 7.38 2.8 10.435 3 ;
  END
END idv_tfilt_s_1

END LIBRARY
