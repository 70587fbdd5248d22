# ------------------------------------------------------------------
# idv_dfftmr_1.lef    written by identicalvoter.layout.lef
# ------------------------------------------------------------------

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO idv_dfftmr_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN idv_dfftmr_1 0 0 ;
  SIZE 40.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.48 2.14 1.71 3.32 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 1.12 0.92 2.3 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 24.67 1.07 24.67 1.12 24.635 1.12 24.635 2.3 24.67 2.3 24.67 2.69 24.83 2.69 24.83 2.3 24.865 2.3 24.865 1.12 24.83 1.12 24.83 1.07 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 40.8 4 ;
        POLYGON 5.815 2.48 5.815 2.64 5.865 2.64 5.865 3.78 6.025 3.78 6.025 2.64 6.075 2.64 6.075 2.48 ;
        POLYGON 9.765 2.48 9.765 2.64 9.815 2.64 9.815 3.78 9.975 3.78 9.975 2.64 10.025 2.64 10.025 2.48 ;
        RECT 12.185 2.43 12.345 3.78 ;
        POLYGON 16.855 2.48 16.855 2.64 16.905 2.64 16.905 3.78 17.065 3.78 17.065 2.64 17.115 2.64 17.115 2.48 ;
        POLYGON 20.805 2.48 20.805 2.64 20.855 2.64 20.855 3.78 21.015 3.78 21.015 2.64 21.065 2.64 21.065 2.48 ;
        RECT 23.225 2.43 23.385 3.78 ;
        RECT 25.46 2.77 25.62 3.78 ;
        POLYGON 28.57 2.82 28.57 2.98 28.62 2.98 28.62 3.78 28.78 3.78 28.78 2.98 28.83 2.98 28.83 2.82 ;
        RECT 30.855 2.43 31.015 3.78 ;
        POLYGON 33.175 2.48 33.175 2.64 33.225 2.64 33.225 3.78 33.385 3.78 33.385 2.64 33.435 2.64 33.435 2.48 ;
        POLYGON 37.125 2.48 37.125 2.64 37.175 2.64 37.175 3.78 37.335 3.78 37.335 2.64 37.385 2.64 37.385 2.48 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 40.8 0.22 ;
        POLYGON 5.865 0 5.865 0.78 5.815 0.78 5.815 0.94 6.075 0.94 6.075 0.78 6.025 0.78 6.025 0 ;
        POLYGON 16.905 0 16.905 0.78 16.855 0.78 16.855 0.94 17.115 0.94 17.115 0.78 17.065 0.78 17.065 0 ;
        POLYGON 28.62 0 28.62 0.78 28.57 0.78 28.57 0.94 28.83 0.94 28.83 0.78 28.78 0.78 28.78 0 ;
        POLYGON 37.175 0 37.175 0.78 37.125 0.78 37.125 0.94 37.385 0.94 37.385 0.78 37.335 0.78 37.335 0 ;
        RECT 9.815 0 9.975 0.99 ;
        RECT 12.185 0 12.345 0.99 ;
        RECT 20.855 0 21.015 0.99 ;
        RECT 23.225 0 23.385 0.99 ;
        RECT 25.46 0 25.62 0.99 ;
        RECT 30.855 0 31.015 0.99 ;
        RECT 33.225 0 33.385 0.99 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 3.89 1.41 3.89 2.755 3.865 2.755 3.865 3.045 4.075 3.045 4.075 2.755 4.05 2.755 4.05 1.41 ;
      POLYGON 7.84 1.41 7.84 2.755 7.815 2.755 7.815 3.045 8.025 3.045 8.025 2.755 8 2.755 8 1.41 ;
      POLYGON 10.16 1.8 10.16 1.96 10.21 1.96 10.21 2.755 10.185 2.755 10.185 3.045 10.395 3.045 10.395 2.755 10.37 2.755 10.37 1.96 10.42 1.96 10.42 1.8 ;
      POLYGON 12.925 0.78 12.925 0.94 12.975 0.94 12.975 2.755 12.95 2.755 12.95 3.045 13.16 3.045 13.16 2.755 13.135 2.755 13.135 0.94 13.185 0.94 13.185 0.78 ;
      POLYGON 3.05 1.8 3.05 1.96 3.075 1.96 3.075 2.365 3.285 2.365 3.285 1.96 3.31 1.96 3.31 1.8 ;
      POLYGON 4.68 1.75 4.68 2.075 4.655 2.075 4.655 2.365 4.865 2.365 4.865 2.075 4.84 2.075 4.84 1.75 ;
      POLYGON 7.05 1.41 7.05 2.075 7.025 2.075 7.025 2.365 7.235 2.365 7.235 2.075 7.21 2.075 7.21 1.41 ;
      POLYGON 8.58 1.8 8.58 1.96 8.605 1.96 8.605 2.365 8.815 2.365 8.815 1.96 8.84 1.96 8.84 1.8 ;
      POLYGON 10.555 0.78 10.555 0.94 10.605 0.94 10.605 2.075 10.58 2.075 10.58 2.365 10.605 2.365 10.605 2.69 10.765 2.69 10.765 2.365 10.79 2.365 10.79 2.075 10.765 2.075 10.765 0.94 10.815 0.94 10.815 0.78 ;
      POLYGON 4.235 0.78 4.235 0.94 4.285 0.94 4.285 1.395 4.26 1.395 4.26 1.685 4.47 1.685 4.47 1.395 4.445 1.395 4.445 0.94 4.495 0.94 4.495 0.78 ;
      RECT 6.235 1.325 6.445 1.755 ;
      POLYGON 3.47 1.395 3.47 1.685 3.495 1.685 3.495 2.69 3.655 2.69 3.655 1.685 3.68 1.685 3.68 1.395 ;
      POLYGON 6.655 0.73 6.655 2.14 5.63 2.14 5.63 1.75 5.47 1.75 5.47 2.3 6.605 2.3 6.605 2.64 6.655 2.64 6.655 3.32 7.605 3.32 7.605 2.64 7.655 2.64 7.655 2.48 7.395 2.48 7.395 2.64 7.445 2.64 7.445 3.16 6.815 3.16 6.815 2.64 6.865 2.64 6.865 2.48 6.815 2.48 6.815 0.73 ;
      POLYGON 5.025 0.78 5.025 0.94 5.075 0.94 5.075 2.48 5.025 2.48 5.025 2.64 5.075 2.64 5.075 3.16 4.445 3.16 4.445 2.64 4.495 2.64 4.495 2.48 4.235 2.48 4.235 2.64 4.285 2.64 4.285 3.32 5.235 3.32 5.235 2.64 5.285 2.64 5.285 2.48 5.235 2.48 5.235 0.94 5.285 0.94 5.285 0.78 ;
      POLYGON 25.83 0.715 25.83 1.005 25.855 1.005 25.855 1.8 25.805 1.8 25.805 1.96 26.065 1.96 26.065 1.8 26.015 1.8 26.015 1.005 26.04 1.005 26.04 0.94 27.435 0.94 27.435 1.62 28.175 1.62 28.175 1.96 28.435 1.96 28.435 1.8 28.385 1.8 28.385 1.46 27.595 1.46 27.595 0.78 26.04 0.78 26.04 0.715 ;
      POLYGON 10.21 0.44 10.21 1.46 9.58 1.46 9.58 1.41 9.42 1.41 9.42 1.67 9.58 1.67 9.58 1.62 10.37 1.62 10.37 0.6 11.345 0.6 11.345 0.94 11.37 0.94 11.37 1.005 11.395 1.005 11.395 2.69 11.555 2.69 11.555 1.005 11.58 1.005 11.58 0.94 11.605 0.94 11.605 0.78 11.58 0.78 11.58 0.715 11.555 0.715 11.555 0.44 ;
      POLYGON 7.445 0.73 7.445 1.395 7.42 1.395 7.42 1.685 7.63 1.685 7.63 1.395 7.605 1.395 7.605 0.73 ;
      RECT 11.765 1.325 11.975 1.755 ;
      POLYGON 8.21 1.395 8.21 1.685 8.235 1.685 8.235 2.48 8.185 2.48 8.185 2.64 8.445 2.64 8.445 2.48 8.395 2.48 8.395 1.685 8.42 1.685 8.42 1.395 ;
      POLYGON 8.235 0.44 8.235 0.78 8.185 0.78 8.185 0.94 8.445 0.94 8.445 0.6 9.025 0.6 9.025 2.48 8.975 2.48 8.975 2.64 9.235 2.64 9.235 2.48 9.185 2.48 9.185 0.44 ;
      POLYGON 14.93 1.41 14.93 2.755 14.905 2.755 14.905 3.045 15.115 3.045 15.115 2.755 15.09 2.755 15.09 1.41 ;
      POLYGON 18.88 1.41 18.88 2.755 18.855 2.755 18.855 3.045 19.065 3.045 19.065 2.755 19.04 2.755 19.04 1.41 ;
      POLYGON 21.2 1.8 21.2 1.96 21.25 1.96 21.25 2.755 21.225 2.755 21.225 3.045 21.435 3.045 21.435 2.755 21.41 2.755 21.41 1.96 21.46 1.96 21.46 1.8 ;
      POLYGON 23.965 0.78 23.965 0.94 24.015 0.94 24.015 2.755 23.99 2.755 23.99 3.045 24.2 3.045 24.2 2.755 24.175 2.755 24.175 0.94 24.225 0.94 24.225 0.78 ;
      POLYGON 14.09 1.8 14.09 1.96 14.115 1.96 14.115 2.365 14.325 2.365 14.325 1.96 14.35 1.96 14.35 1.8 ;
      POLYGON 15.72 1.75 15.72 2.075 15.695 2.075 15.695 2.365 15.905 2.365 15.905 2.075 15.88 2.075 15.88 1.75 ;
      POLYGON 18.09 1.41 18.09 2.075 18.065 2.075 18.065 2.365 18.275 2.365 18.275 2.075 18.25 2.075 18.25 1.41 ;
      POLYGON 19.62 1.8 19.62 1.96 19.645 1.96 19.645 2.365 19.855 2.365 19.855 1.96 19.88 1.96 19.88 1.8 ;
      POLYGON 21.595 0.78 21.595 0.94 21.645 0.94 21.645 2.075 21.62 2.075 21.62 2.365 21.645 2.365 21.645 2.69 21.805 2.69 21.805 2.365 21.83 2.365 21.83 2.075 21.805 2.075 21.805 0.94 21.855 0.94 21.855 0.78 ;
      POLYGON 15.275 0.78 15.275 0.94 15.325 0.94 15.325 1.395 15.3 1.395 15.3 1.685 15.51 1.685 15.51 1.395 15.485 1.395 15.485 0.94 15.535 0.94 15.535 0.78 ;
      RECT 17.275 1.325 17.485 1.755 ;
      POLYGON 14.51 1.395 14.51 1.685 14.535 1.685 14.535 2.69 14.695 2.69 14.695 1.685 14.72 1.685 14.72 1.395 ;
      POLYGON 17.695 0.73 17.695 2.14 16.67 2.14 16.67 1.75 16.51 1.75 16.51 2.3 17.645 2.3 17.645 2.64 17.695 2.64 17.695 3.32 18.645 3.32 18.645 2.64 18.695 2.64 18.695 2.48 18.435 2.48 18.435 2.64 18.485 2.64 18.485 3.16 17.855 3.16 17.855 2.64 17.905 2.64 17.905 2.48 17.855 2.48 17.855 0.73 ;
      POLYGON 16.065 0.78 16.065 0.94 16.115 0.94 16.115 2.48 16.065 2.48 16.065 2.64 16.115 2.64 16.115 3.16 15.485 3.16 15.485 2.64 15.535 2.64 15.535 2.48 15.275 2.48 15.275 2.64 15.325 2.64 15.325 3.32 16.275 3.32 16.275 2.64 16.325 2.64 16.325 2.48 16.275 2.48 16.275 0.94 16.325 0.94 16.325 0.78 ;
      POLYGON 21.25 0.44 21.25 1.46 20.62 1.46 20.62 1.41 20.46 1.41 20.46 1.67 20.62 1.67 20.62 1.62 21.41 1.62 21.41 0.6 22.385 0.6 22.385 0.94 22.435 0.94 22.435 2.075 22.41 2.075 22.41 2.365 22.435 2.365 22.435 2.69 22.595 2.69 22.595 2.365 22.62 2.365 22.62 2.075 22.595 2.075 22.595 0.94 22.645 0.94 22.645 0.78 22.595 0.78 22.595 0.44 ;
      POLYGON 26.595 1.8 26.595 1.96 26.62 1.96 26.62 2.365 26.645 2.365 26.645 2.98 28.385 2.98 28.385 2.64 29.175 2.64 29.175 1.96 29.225 1.96 29.225 1.8 28.965 1.8 28.965 1.96 29.015 1.96 29.015 2.48 28.225 2.48 28.225 2.82 26.805 2.82 26.805 2.365 26.83 2.365 26.83 1.96 26.855 1.96 26.855 1.8 ;
      POLYGON 18.485 0.73 18.485 1.395 18.46 1.395 18.46 1.685 18.67 1.685 18.67 1.395 18.645 1.395 18.645 0.73 ;
      RECT 22.805 1.325 23.015 1.755 ;
      POLYGON 19.25 1.395 19.25 1.685 19.275 1.685 19.275 2.48 19.225 2.48 19.225 2.64 19.485 2.64 19.485 2.48 19.435 2.48 19.435 1.685 19.46 1.685 19.46 1.395 ;
      POLYGON 19.275 0.44 19.275 0.78 19.225 0.78 19.225 0.94 19.485 0.94 19.485 0.6 20.065 0.6 20.065 2.48 20.015 2.48 20.015 2.64 20.275 2.64 20.275 2.48 20.225 2.48 20.225 0.44 ;
      POLYGON 30.015 0.78 30.015 0.94 30.065 0.94 30.065 2.755 30.04 2.755 30.04 3.045 30.25 3.045 30.25 2.755 30.225 2.755 30.225 0.94 30.275 0.94 30.275 0.78 ;
      POLYGON 32.78 1.8 32.78 1.96 32.83 1.96 32.83 2.755 32.805 2.755 32.805 3.045 33.015 3.045 33.015 2.755 32.99 2.755 32.99 1.96 33.04 1.96 33.04 1.8 ;
      POLYGON 35.2 1.41 35.2 2.755 35.175 2.755 35.175 3.045 35.385 3.045 35.385 2.755 35.36 2.755 35.36 1.41 ;
      POLYGON 39.15 1.41 39.15 2.755 39.125 2.755 39.125 3.045 39.335 3.045 39.335 2.755 39.31 2.755 39.31 1.41 ;
      POLYGON 34.36 1.8 34.36 1.96 34.385 1.96 34.385 2.365 34.595 2.365 34.595 1.96 34.62 1.96 34.62 1.8 ;
      POLYGON 35.99 1.41 35.99 2.075 35.965 2.075 35.965 2.365 36.175 2.365 36.175 2.075 36.15 2.075 36.15 1.41 ;
      POLYGON 38.36 1.75 38.36 2.075 38.335 2.075 38.335 2.365 38.545 2.365 38.545 2.075 38.52 2.075 38.52 1.75 ;
      POLYGON 39.89 1.8 39.89 1.96 39.915 1.96 39.915 2.365 40.125 2.365 40.125 1.96 40.15 1.96 40.15 1.8 ;
      POLYGON 32.385 0.78 32.385 0.94 32.435 0.94 32.435 2.075 32.41 2.075 32.41 2.365 32.435 2.365 32.435 2.69 32.595 2.69 32.595 2.365 32.62 2.365 32.62 2.075 32.595 2.075 32.595 0.94 32.645 0.94 32.645 0.78 ;
      POLYGON 38.705 0.78 38.705 0.94 38.755 0.94 38.755 1.395 38.73 1.395 38.73 1.685 38.94 1.685 38.94 1.395 38.915 1.395 38.915 0.94 38.965 0.94 38.965 0.78 ;
      RECT 36.755 1.325 36.965 1.755 ;
      POLYGON 39.52 1.395 39.52 1.685 39.545 1.685 39.545 2.69 39.705 2.69 39.705 1.685 39.73 1.685 39.73 1.395 ;
      POLYGON 36.385 0.73 36.385 2.48 36.335 2.48 36.335 2.64 36.385 2.64 36.385 3.16 35.755 3.16 35.755 2.64 35.805 2.64 35.805 2.48 35.545 2.48 35.545 2.64 35.595 2.64 35.595 3.32 36.545 3.32 36.545 2.64 36.595 2.64 36.595 2.3 37.73 2.3 37.73 1.75 37.57 1.75 37.57 2.14 36.545 2.14 36.545 0.73 ;
      POLYGON 37.915 0.78 37.915 0.94 37.965 0.94 37.965 2.48 37.915 2.48 37.915 2.64 37.965 2.64 37.965 3.32 38.915 3.32 38.915 2.64 38.965 2.64 38.965 2.48 38.705 2.48 38.705 2.64 38.755 2.64 38.755 3.16 38.125 3.16 38.125 2.64 38.175 2.64 38.175 2.48 38.125 2.48 38.125 0.94 38.175 0.94 38.175 0.78 ;
      POLYGON 27.385 1.8 27.385 1.96 27.41 1.96 27.41 2.365 27.435 2.365 27.435 2.64 27.595 2.64 27.595 2.365 27.62 2.365 27.62 1.96 27.645 1.96 27.645 1.8 ;
      POLYGON 31.645 0.44 31.645 0.78 31.595 0.78 31.595 0.94 31.645 0.94 31.645 2.075 31.62 2.075 31.62 2.365 31.645 2.365 31.645 2.69 31.805 2.69 31.805 2.365 31.83 2.365 31.83 2.075 31.805 2.075 31.805 0.94 31.855 0.94 31.855 0.6 32.83 0.6 32.83 1.62 33.62 1.62 33.62 1.67 33.78 1.67 33.78 1.41 33.62 1.41 33.62 1.46 32.99 1.46 32.99 0.44 ;
      POLYGON 35.595 0.73 35.595 1.395 35.57 1.395 35.57 1.685 35.78 1.685 35.78 1.395 35.755 1.395 35.755 0.73 ;
      RECT 31.225 1.325 31.435 1.755 ;
      POLYGON 34.78 1.395 34.78 1.685 34.805 1.685 34.805 2.48 34.755 2.48 34.755 2.64 35.015 2.64 35.015 2.48 34.965 2.48 34.965 1.685 34.99 1.685 34.99 1.395 ;
      POLYGON 34.015 0.44 34.015 2.48 33.965 2.48 33.965 2.64 34.225 2.64 34.225 2.48 34.175 2.48 34.175 0.6 34.755 0.6 34.755 0.94 35.015 0.94 35.015 0.78 34.965 0.78 34.965 0.44 ;
      POLYGON 27.78 0.78 27.78 0.94 28.225 0.94 28.225 1.28 29.62 1.28 29.62 1.12 28.385 1.12 28.385 0.78 ;
      POLYGON 28.62 1.46 28.62 2.14 27.83 2.14 27.83 2.48 27.78 2.48 27.78 2.64 28.04 2.64 28.04 2.3 28.78 2.3 28.78 1.62 29.41 1.62 29.41 2.69 29.57 2.69 29.57 1.46 ;
      POLYGON 26.25 1.12 26.25 2.14 25.225 2.14 25.225 1.75 25.065 1.75 25.065 2.3 26.41 2.3 26.41 1.28 27.04 1.28 27.04 2.48 26.99 2.48 26.99 2.64 27.25 2.64 27.25 2.48 27.2 2.48 27.2 1.28 27.25 1.28 27.25 1.12 ;
      POLYGON 2.705 0.44 2.705 2.755 2.68 2.755 2.68 3.045 2.705 3.045 2.705 3.32 2.865 3.32 2.865 3.045 2.89 3.045 2.89 2.755 2.865 2.755 2.865 0.6 3.445 0.6 3.445 0.94 3.705 0.94 3.705 0.78 3.655 0.78 3.655 0.44 ;
      POLYGON 13.745 0.44 13.745 2.755 13.72 2.755 13.72 3.045 13.745 3.045 13.745 3.32 13.905 3.32 13.905 3.045 13.93 3.045 13.93 2.755 13.905 2.755 13.905 0.6 14.485 0.6 14.485 0.94 14.745 0.94 14.745 0.78 14.695 0.78 14.695 0.44 ;
      POLYGON 39.545 0.44 39.545 0.78 39.495 0.78 39.495 0.94 39.755 0.94 39.755 0.6 40.335 0.6 40.335 2.755 40.31 2.755 40.31 3.045 40.335 3.045 40.335 3.32 40.495 3.32 40.495 3.045 40.52 3.045 40.52 2.755 40.495 2.755 40.495 0.44 ;
      POLYGON 12.58 0.78 12.58 1.395 12.555 1.395 12.555 1.685 12.58 1.685 12.58 2.01 12.74 2.01 12.74 1.685 12.765 1.685 12.765 1.395 12.74 1.395 12.74 0.78 ;
      POLYGON 23.62 0.78 23.62 1.395 23.595 1.395 23.595 1.685 23.62 1.685 23.62 2.01 23.78 2.01 23.78 1.685 23.805 1.685 23.805 1.395 23.78 1.395 23.78 0.78 ;
      POLYGON 30.46 0.78 30.46 1.395 30.435 1.395 30.435 1.685 30.46 1.685 30.46 2.01 30.62 2.01 30.62 1.685 30.645 1.685 30.645 1.395 30.62 1.395 30.62 0.78 ;
    LAYER Metal2 ;
      RECT 11.31 0.76 12.035 0.96 ;
      RECT 25.375 0.76 26.1 0.96 ;
      RECT 0.64 1.44 1.365 1.64 ;
      RECT 3.43 1.44 6.485 1.64 ;
      RECT 7.38 1.44 12.015 1.64 ;
      RECT 12.495 1.44 13.22 1.64 ;
      RECT 14.47 1.44 17.525 1.64 ;
      RECT 18.42 1.44 23.055 1.64 ;
      RECT 23.535 1.44 24.26 1.64 ;
      RECT 29.98 1.44 30.705 1.64 ;
      RECT 31.185 1.44 35.82 1.64 ;
      RECT 36.715 1.44 39.77 1.64 ;
      RECT 3.035 2.12 10.83 2.32 ;
      RECT 14.075 2.12 21.87 2.32 ;
      RECT 22.35 2.12 23.075 2.32 ;
      RECT 26.165 2.12 26.89 2.32 ;
      RECT 27.35 2.12 28.075 2.32 ;
      RECT 31.165 2.12 31.89 2.32 ;
      RECT 32.37 2.12 40.165 2.32 ;
      RECT 1.43 2.8 2.155 3 ;
      RECT 2.62 2.8 3.345 3 ;
      RECT 3.825 2.8 13.2 3 ;
      RECT 13.66 2.8 14.385 3 ;
      RECT 14.865 2.8 24.24 3 ;
      RECT 30 2.8 39.375 3 ;
      RECT 39.855 2.8 40.58 3 ;
    LAYER Metal3 ;
      RECT 11.725 0.76 25.685 0.96 ;
      RECT 1.055 1.44 30.29 1.64 ;
      RECT 22.765 2.12 26.475 2.32 ;
      RECT 27.765 2.12 31.475 2.32 ;
      RECT 1.845 2.8 40.165 3 ;
  END
END idv_dfftmr_1

END LIBRARY
