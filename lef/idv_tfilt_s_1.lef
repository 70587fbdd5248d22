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
        POLYGON 8.58 1.8 8.58 1.96 8.63 1.96 8.63 2.82 6.455 2.82 6.455 2.14 6.225 2.14 6.225 3.32 6.455 3.32 6.455 2.98 8.79 2.98 8.79 1.96 8.84 1.96 8.84 1.8 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 14.915 0.44 14.915 1.62 15.145 1.62 15.145 1.005 15.53 1.005 15.53 0.715 15.145 0.715 15.145 0.44 ;
        RECT 15.32 2.345 15.53 2.775 ;
      LAYER Metal2 ;
        RECT 15.325 0.715 15.525 2.705 ;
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
        RECT 5.865 2.43 6.025 3.78 ;
        POLYGON 8.975 2.48 8.975 2.64 9.025 2.64 9.025 3.78 9.185 3.78 9.185 2.64 9.235 2.64 9.235 2.48 ;
        RECT 12.975 2.77 13.135 3.78 ;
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
        POLYGON 1.915 0 1.915 0.78 1.865 0.78 1.865 0.94 2.125 0.94 2.125 0.78 2.075 0.78 2.075 0 ;
        POLYGON 2.705 0 2.705 0.78 2.655 0.78 2.655 0.94 2.915 0.94 2.915 0.78 2.865 0.78 2.865 0 ;
        POLYGON 5.865 0 5.865 0.78 5.815 0.78 5.815 0.94 6.075 0.94 6.075 0.78 6.025 0.78 6.025 0 ;
        POLYGON 6.655 0 6.655 0.78 6.605 0.78 6.605 0.94 6.865 0.94 6.865 0.78 6.815 0.78 6.815 0 ;
        RECT 3.495 0 3.655 0.99 ;
        RECT 9.025 0 9.185 0.99 ;
        RECT 13.765 0 13.925 0.99 ;
        RECT 14.555 0 14.715 0.99 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 4.68 1.75 4.68 2.075 4.655 2.075 4.655 2.365 4.865 2.365 4.865 2.075 4.84 2.075 4.84 1.75 ;
      POLYGON 5.42 1.8 5.42 1.96 5.445 1.96 5.445 2.365 5.655 2.365 5.655 1.96 5.68 1.96 5.68 1.8 ;
      POLYGON 9.42 1.75 9.42 2.075 9.395 2.075 9.395 2.365 9.605 2.365 9.605 2.075 9.58 2.075 9.58 1.75 ;
      POLYGON 8.235 0.73 8.235 2.075 8.21 2.075 8.21 2.48 8.185 2.48 8.185 2.64 8.445 2.64 8.445 2.48 8.42 2.48 8.42 2.075 8.395 2.075 8.395 0.73 ;
      POLYGON 10.185 0.715 10.185 1.005 10.21 1.005 10.21 1.8 10.16 1.8 10.16 1.96 10.42 1.96 10.42 1.8 10.37 1.8 10.37 1.005 10.395 1.005 10.395 0.715 ;
      POLYGON 14.135 0.715 14.135 1.005 14.16 1.005 14.16 1.8 14.11 1.8 14.11 1.96 14.37 1.96 14.37 1.8 14.32 1.8 14.32 1.005 14.345 1.005 14.345 0.715 ;
      POLYGON 7.42 0.715 7.42 1.005 7.445 1.005 7.445 2.48 7.395 2.48 7.395 2.64 7.655 2.64 7.655 2.48 7.605 2.48 7.605 1.005 7.63 1.005 7.63 0.715 ;
      POLYGON 0.68 1.8 0.68 1.96 0.73 1.96 0.73 2.755 0.705 2.755 0.705 3.045 0.915 3.045 0.915 2.755 0.89 2.755 0.89 1.96 0.94 1.96 0.94 1.8 ;
      POLYGON 1.47 1.8 1.47 1.96 1.52 1.96 1.52 2.755 1.495 2.755 1.495 3.045 1.705 3.045 1.705 2.755 1.68 2.755 1.68 1.96 1.73 1.96 1.73 1.8 ;
      POLYGON 4.235 2.48 4.235 2.64 4.26 2.64 4.26 3.045 4.47 3.045 4.47 2.64 4.495 2.64 4.495 2.48 ;
      POLYGON 5.075 1.07 5.075 2.755 5.05 2.755 5.05 3.045 5.26 3.045 5.26 2.755 5.235 2.755 5.235 1.07 ;
      POLYGON 1.125 1.07 1.125 1.46 0.335 1.46 0.335 2.69 0.495 2.69 0.495 1.62 2.26 1.62 2.26 1.96 2.31 1.96 2.31 2.98 4.05 2.98 4.05 1.96 4.1 1.96 4.1 1.8 3.84 1.8 3.84 1.96 3.89 1.96 3.89 2.82 3.26 2.82 3.26 1.75 3.1 1.75 3.1 2.82 2.47 2.82 2.47 1.96 2.52 1.96 2.52 1.8 2.47 1.8 2.47 1.46 1.285 1.46 1.285 1.07 ;
      POLYGON 4.285 1.07 4.285 1.395 4.26 1.395 4.26 1.685 4.47 1.685 4.47 1.395 4.445 1.395 4.445 1.07 ;
      POLYGON 6.235 1.395 6.235 1.8 6.21 1.8 6.21 1.96 6.47 1.96 6.47 1.8 6.445 1.8 6.445 1.395 ;
      POLYGON 7.025 1.395 7.025 1.8 7 1.8 7 1.96 7.26 1.96 7.26 1.8 7.235 1.8 7.235 1.395 ;
      POLYGON 3.47 1.395 3.47 1.685 3.495 1.685 3.495 2.48 3.445 2.48 3.445 2.64 3.705 2.64 3.705 2.48 3.655 2.48 3.655 1.685 3.68 1.685 3.68 1.395 ;
      POLYGON 10.605 1.07 10.605 2.69 10.765 2.69 10.765 2.3 13.37 2.3 13.37 2.64 13.53 2.64 13.53 1.96 13.58 1.96 13.58 1.8 13.32 1.8 13.32 2.14 10.765 2.14 10.765 1.07 ;
      POLYGON 12.925 1.12 12.925 1.46 11 1.46 11 1.8 10.95 1.8 10.95 1.96 11.21 1.96 11.21 1.62 11.74 1.62 11.74 1.96 12 1.96 12 1.62 12.53 1.62 12.53 1.96 12.79 1.96 12.79 1.62 13.765 1.62 13.765 3.03 13.925 3.03 13.925 2.64 15.11 2.64 15.11 1.96 15.16 1.96 15.16 1.8 14.9 1.8 14.9 1.96 14.95 1.96 14.95 2.48 13.925 2.48 13.925 1.46 13.185 1.46 13.185 1.12 ;
    LAYER Metal2 ;
      RECT 7.38 0.76 14.385 0.96 ;
      RECT 3.43 1.44 7.275 1.64 ;
      RECT 4.615 2.12 9.645 2.32 ;
      RECT 0.665 2.8 5.3 3 ;
    LAYER Via1 ;
      RECT 7.43 0.765 7.62 0.955 ;
      RECT 10.195 0.765 10.385 0.955 ;
      RECT 14.145 0.765 14.335 0.955 ;
      RECT 15.33 0.765 15.52 0.955 ;
      RECT 3.48 1.445 3.67 1.635 ;
      RECT 4.27 1.445 4.46 1.635 ;
      RECT 6.245 1.445 6.435 1.635 ;
      RECT 7.035 1.445 7.225 1.635 ;
      RECT 4.665 2.125 4.855 2.315 ;
      RECT 5.455 2.125 5.645 2.315 ;
      RECT 8.22 2.125 8.41 2.315 ;
      RECT 9.405 2.125 9.595 2.315 ;
      RECT 15.33 2.465 15.52 2.655 ;
      RECT 0.715 2.805 0.905 2.995 ;
      RECT 1.505 2.805 1.695 2.995 ;
      RECT 4.27 2.805 4.46 2.995 ;
      RECT 5.06 2.805 5.25 2.995 ;
  END
END idv_tfilt_s_1

END LIBRARY
