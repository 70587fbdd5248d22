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
        RECT 9.815 2.43 9.975 3.78 ;
        RECT 12.185 2.43 12.345 3.78 ;
        POLYGON 16.855 2.48 16.855 2.64 16.905 2.64 16.905 3.78 17.065 3.78 17.065 2.64 17.115 2.64 17.115 2.48 ;
        RECT 20.855 2.43 21.015 3.78 ;
        RECT 23.225 2.43 23.385 3.78 ;
        RECT 25.46 2.77 25.62 3.78 ;
        POLYGON 28.57 2.82 28.57 2.98 28.62 2.98 28.62 3.78 28.78 3.78 28.78 2.98 28.83 2.98 28.83 2.82 ;
        RECT 30.855 2.43 31.015 3.78 ;
        RECT 33.225 2.43 33.385 3.78 ;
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
        POLYGON 9.815 0 9.815 0.78 9.765 0.78 9.765 0.94 10.025 0.94 10.025 0.78 9.975 0.78 9.975 0 ;
        POLYGON 20.855 0 20.855 0.78 20.805 0.78 20.805 0.94 21.065 0.94 21.065 0.78 21.015 0.78 21.015 0 ;
        POLYGON 28.62 0 28.62 0.78 28.57 0.78 28.57 0.94 28.83 0.94 28.83 0.78 28.78 0.78 28.78 0 ;
        POLYGON 33.225 0 33.225 0.78 33.175 0.78 33.175 0.94 33.435 0.94 33.435 0.78 33.385 0.78 33.385 0 ;
        RECT 5.865 0 6.025 0.99 ;
        RECT 12.185 0 12.345 0.99 ;
        RECT 16.905 0 17.065 0.99 ;
        RECT 23.225 0 23.385 0.99 ;
        RECT 25.46 0 25.62 0.99 ;
        RECT 30.855 0 31.015 0.99 ;
        RECT 37.175 0 37.335 0.99 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 3.89 1.75 3.89 2.755 3.865 2.755 3.865 3.045 4.075 3.045 4.075 2.755 4.05 2.755 4.05 1.75 ;
      POLYGON 7.79 1.8 7.79 1.96 7.84 1.96 7.84 2.755 7.815 2.755 7.815 3.045 8.025 3.045 8.025 2.755 8 2.755 8 1.96 8.05 1.96 8.05 1.8 ;
      POLYGON 10.16 1.8 10.16 1.96 10.21 1.96 10.21 2.755 10.185 2.755 10.185 3.045 10.395 3.045 10.395 2.755 10.37 2.755 10.37 1.96 10.42 1.96 10.42 1.8 ;
      POLYGON 12.975 0.73 12.975 2.755 12.95 2.755 12.95 3.045 13.16 3.045 13.16 2.755 13.135 2.755 13.135 0.73 ;
      POLYGON 3.1 1.41 3.1 2.075 3.075 2.075 3.075 2.365 3.285 2.365 3.285 2.075 3.26 2.075 3.26 1.41 ;
      POLYGON 4.63 1.8 4.63 1.96 4.655 1.96 4.655 2.365 4.865 2.365 4.865 1.96 4.89 1.96 4.89 1.8 ;
      POLYGON 7.05 1.41 7.05 2.075 7.025 2.075 7.025 2.365 7.235 2.365 7.235 2.075 7.21 2.075 7.21 1.41 ;
      POLYGON 8.63 1.41 8.63 2.075 8.605 2.075 8.605 2.365 8.815 2.365 8.815 2.075 8.79 2.075 8.79 1.41 ;
      POLYGON 10.555 0.78 10.555 0.94 10.605 0.94 10.605 2.075 10.58 2.075 10.58 2.365 10.605 2.365 10.605 2.69 10.765 2.69 10.765 2.365 10.79 2.365 10.79 2.075 10.765 2.075 10.765 0.94 10.815 0.94 10.815 0.78 ;
      POLYGON 4.235 0.78 4.235 0.94 4.285 0.94 4.285 1.395 4.26 1.395 4.26 1.685 4.47 1.685 4.47 1.395 4.445 1.395 4.445 0.94 4.495 0.94 4.495 0.78 ;
      RECT 6.235 1.325 6.445 1.755 ;
      POLYGON 3.47 1.395 3.47 1.685 3.495 1.685 3.495 2.48 3.445 2.48 3.445 2.64 3.705 2.64 3.705 2.48 3.655 2.48 3.655 1.685 3.68 1.685 3.68 1.395 ;
      POLYGON 6.655 0.73 6.655 2.14 5.68 2.14 5.68 1.8 5.42 1.8 5.42 1.96 5.47 1.96 5.47 2.3 6.655 2.3 6.655 2.98 7.605 2.98 7.605 2.43 7.445 2.43 7.445 2.82 6.815 2.82 6.815 0.73 ;
      POLYGON 5.025 0.78 5.025 0.94 5.075 0.94 5.075 2.82 4.445 2.82 4.445 2.43 4.285 2.43 4.285 2.98 5.235 2.98 5.235 0.94 5.285 0.94 5.285 0.78 ;
      POLYGON 25.83 0.715 25.83 1.005 25.855 1.005 25.855 1.8 25.805 1.8 25.805 1.96 26.065 1.96 26.065 1.8 26.015 1.8 26.015 1.005 26.04 1.005 26.04 0.94 27.435 0.94 27.435 1.62 28.175 1.62 28.175 1.96 28.435 1.96 28.435 1.8 28.385 1.8 28.385 1.46 27.595 1.46 27.595 0.78 26.04 0.78 26.04 0.715 ;
      POLYGON 10.21 0.44 10.21 1.12 9.42 1.12 9.42 1.46 9.37 1.46 9.37 1.62 9.63 1.62 9.63 1.28 10.37 1.28 10.37 0.6 11.345 0.6 11.345 0.94 11.37 0.94 11.37 1.005 11.395 1.005 11.395 2.69 11.555 2.69 11.555 1.005 11.58 1.005 11.58 0.94 11.605 0.94 11.605 0.78 11.58 0.78 11.58 0.715 11.555 0.715 11.555 0.44 ;
      POLYGON 7.445 0.73 7.445 1.395 7.42 1.395 7.42 1.685 7.63 1.685 7.63 1.395 7.605 1.395 7.605 0.73 ;
      RECT 11.765 1.325 11.975 1.755 ;
      POLYGON 8.21 1.395 8.21 1.685 8.235 1.685 8.235 2.69 8.395 2.69 8.395 1.685 8.42 1.685 8.42 1.395 ;
      POLYGON 8.235 0.73 8.235 0.99 8.395 0.99 8.395 0.94 9.025 0.94 9.025 2.69 9.185 2.69 9.185 0.73 9.025 0.73 9.025 0.78 8.395 0.78 8.395 0.73 ;
      POLYGON 14.93 1.75 14.93 2.755 14.905 2.755 14.905 3.045 15.115 3.045 15.115 2.755 15.09 2.755 15.09 1.75 ;
      POLYGON 18.83 1.8 18.83 1.96 18.88 1.96 18.88 2.755 18.855 2.755 18.855 3.045 19.065 3.045 19.065 2.755 19.04 2.755 19.04 1.96 19.09 1.96 19.09 1.8 ;
      POLYGON 21.2 1.8 21.2 1.96 21.25 1.96 21.25 2.755 21.225 2.755 21.225 3.045 21.435 3.045 21.435 2.755 21.41 2.755 21.41 1.96 21.46 1.96 21.46 1.8 ;
      POLYGON 24.015 0.73 24.015 2.755 23.99 2.755 23.99 3.045 24.2 3.045 24.2 2.755 24.175 2.755 24.175 0.73 ;
      POLYGON 14.14 1.41 14.14 2.075 14.115 2.075 14.115 2.365 14.325 2.365 14.325 2.075 14.3 2.075 14.3 1.41 ;
      POLYGON 15.67 1.8 15.67 1.96 15.695 1.96 15.695 2.365 15.905 2.365 15.905 1.96 15.93 1.96 15.93 1.8 ;
      POLYGON 18.09 1.41 18.09 2.075 18.065 2.075 18.065 2.365 18.275 2.365 18.275 2.075 18.25 2.075 18.25 1.41 ;
      POLYGON 19.67 1.41 19.67 2.075 19.645 2.075 19.645 2.365 19.855 2.365 19.855 2.075 19.83 2.075 19.83 1.41 ;
      POLYGON 21.595 0.78 21.595 0.94 21.645 0.94 21.645 2.075 21.62 2.075 21.62 2.365 21.645 2.365 21.645 2.69 21.805 2.69 21.805 2.365 21.83 2.365 21.83 2.075 21.805 2.075 21.805 0.94 21.855 0.94 21.855 0.78 ;
      POLYGON 15.275 0.78 15.275 0.94 15.325 0.94 15.325 1.395 15.3 1.395 15.3 1.685 15.51 1.685 15.51 1.395 15.485 1.395 15.485 0.94 15.535 0.94 15.535 0.78 ;
      RECT 17.275 1.325 17.485 1.755 ;
      POLYGON 14.51 1.395 14.51 1.685 14.535 1.685 14.535 2.48 14.485 2.48 14.485 2.64 14.745 2.64 14.745 2.48 14.695 2.48 14.695 1.685 14.72 1.685 14.72 1.395 ;
      POLYGON 17.695 0.73 17.695 2.14 16.72 2.14 16.72 1.8 16.46 1.8 16.46 1.96 16.51 1.96 16.51 2.3 17.695 2.3 17.695 2.98 18.645 2.98 18.645 2.43 18.485 2.43 18.485 2.82 17.855 2.82 17.855 0.73 ;
      POLYGON 16.065 0.78 16.065 0.94 16.115 0.94 16.115 2.82 15.485 2.82 15.485 2.43 15.325 2.43 15.325 2.98 16.275 2.98 16.275 0.94 16.325 0.94 16.325 0.78 ;
      POLYGON 21.25 0.44 21.25 1.12 20.46 1.12 20.46 1.46 20.41 1.46 20.41 1.62 20.67 1.62 20.67 1.28 21.41 1.28 21.41 0.6 22.385 0.6 22.385 0.94 22.435 0.94 22.435 2.075 22.41 2.075 22.41 2.365 22.435 2.365 22.435 2.69 22.595 2.69 22.595 2.365 22.62 2.365 22.62 2.075 22.595 2.075 22.595 0.94 22.645 0.94 22.645 0.78 22.595 0.78 22.595 0.44 ;
      POLYGON 26.595 1.8 26.595 1.96 26.62 1.96 26.62 2.365 26.645 2.365 26.645 2.98 28.385 2.98 28.385 2.64 29.175 2.64 29.175 1.96 29.225 1.96 29.225 1.8 28.965 1.8 28.965 1.96 29.015 1.96 29.015 2.48 28.225 2.48 28.225 2.82 26.805 2.82 26.805 2.365 26.83 2.365 26.83 1.96 26.855 1.96 26.855 1.8 ;
      POLYGON 18.485 0.73 18.485 1.395 18.46 1.395 18.46 1.685 18.67 1.685 18.67 1.395 18.645 1.395 18.645 0.73 ;
      RECT 22.805 1.325 23.015 1.755 ;
      POLYGON 19.25 1.395 19.25 1.685 19.275 1.685 19.275 2.69 19.435 2.69 19.435 1.685 19.46 1.685 19.46 1.395 ;
      POLYGON 19.275 0.73 19.275 0.99 19.435 0.99 19.435 0.94 20.065 0.94 20.065 2.69 20.225 2.69 20.225 0.73 20.065 0.73 20.065 0.78 19.435 0.78 19.435 0.73 ;
      POLYGON 30.065 0.73 30.065 2.755 30.04 2.755 30.04 3.045 30.25 3.045 30.25 2.755 30.225 2.755 30.225 0.73 ;
      POLYGON 32.78 1.8 32.78 1.96 32.83 1.96 32.83 2.755 32.805 2.755 32.805 3.045 33.015 3.045 33.015 2.755 32.99 2.755 32.99 1.96 33.04 1.96 33.04 1.8 ;
      POLYGON 35.15 1.8 35.15 1.96 35.2 1.96 35.2 2.755 35.175 2.755 35.175 3.045 35.385 3.045 35.385 2.755 35.36 2.755 35.36 1.96 35.41 1.96 35.41 1.8 ;
      POLYGON 39.15 1.75 39.15 2.755 39.125 2.755 39.125 3.045 39.335 3.045 39.335 2.755 39.31 2.755 39.31 1.75 ;
      POLYGON 34.41 1.41 34.41 2.075 34.385 2.075 34.385 2.365 34.595 2.365 34.595 2.075 34.57 2.075 34.57 1.41 ;
      POLYGON 35.99 1.41 35.99 2.075 35.965 2.075 35.965 2.365 36.175 2.365 36.175 2.075 36.15 2.075 36.15 1.41 ;
      POLYGON 38.31 1.8 38.31 1.96 38.335 1.96 38.335 2.365 38.545 2.365 38.545 1.96 38.57 1.96 38.57 1.8 ;
      POLYGON 39.94 1.41 39.94 2.075 39.915 2.075 39.915 2.365 40.125 2.365 40.125 2.075 40.1 2.075 40.1 1.41 ;
      POLYGON 32.385 0.78 32.385 0.94 32.435 0.94 32.435 2.075 32.41 2.075 32.41 2.365 32.435 2.365 32.435 2.69 32.595 2.69 32.595 2.365 32.62 2.365 32.62 2.075 32.595 2.075 32.595 0.94 32.645 0.94 32.645 0.78 ;
      POLYGON 38.705 0.78 38.705 0.94 38.755 0.94 38.755 1.395 38.73 1.395 38.73 1.685 38.94 1.685 38.94 1.395 38.915 1.395 38.915 0.94 38.965 0.94 38.965 0.78 ;
      RECT 36.755 1.325 36.965 1.755 ;
      POLYGON 39.52 1.395 39.52 1.685 39.545 1.685 39.545 2.48 39.495 2.48 39.495 2.64 39.755 2.64 39.755 2.48 39.705 2.48 39.705 1.685 39.73 1.685 39.73 1.395 ;
      POLYGON 36.385 0.73 36.385 2.82 35.755 2.82 35.755 2.43 35.595 2.43 35.595 2.98 36.545 2.98 36.545 2.3 37.73 2.3 37.73 1.96 37.78 1.96 37.78 1.8 37.52 1.8 37.52 2.14 36.545 2.14 36.545 0.73 ;
      POLYGON 37.915 0.78 37.915 0.94 37.965 0.94 37.965 2.98 38.915 2.98 38.915 2.43 38.755 2.43 38.755 2.82 38.125 2.82 38.125 0.94 38.175 0.94 38.175 0.78 ;
      POLYGON 27.385 1.8 27.385 1.96 27.41 1.96 27.41 2.365 27.435 2.365 27.435 2.64 27.595 2.64 27.595 2.365 27.62 2.365 27.62 1.96 27.645 1.96 27.645 1.8 ;
      POLYGON 31.645 0.44 31.645 0.78 31.595 0.78 31.595 0.94 31.645 0.94 31.645 2.075 31.62 2.075 31.62 2.365 31.645 2.365 31.645 2.69 31.805 2.69 31.805 2.365 31.83 2.365 31.83 2.075 31.805 2.075 31.805 0.94 31.855 0.94 31.855 0.6 32.83 0.6 32.83 1.28 33.57 1.28 33.57 1.62 33.83 1.62 33.83 1.46 33.78 1.46 33.78 1.12 32.99 1.12 32.99 0.44 ;
      POLYGON 35.595 0.73 35.595 1.395 35.57 1.395 35.57 1.685 35.78 1.685 35.78 1.395 35.755 1.395 35.755 0.73 ;
      RECT 31.225 1.325 31.435 1.755 ;
      POLYGON 34.78 1.395 34.78 1.685 34.805 1.685 34.805 2.69 34.965 2.69 34.965 1.685 34.99 1.685 34.99 1.395 ;
      POLYGON 34.015 0.73 34.015 2.69 34.175 2.69 34.175 0.94 34.805 0.94 34.805 0.99 34.965 0.99 34.965 0.73 34.805 0.73 34.805 0.78 34.175 0.78 34.175 0.73 ;
      POLYGON 27.78 0.78 27.78 0.94 28.225 0.94 28.225 1.28 29.62 1.28 29.62 1.12 28.385 1.12 28.385 0.78 ;
      POLYGON 28.62 1.46 28.62 2.14 27.83 2.14 27.83 2.48 27.78 2.48 27.78 2.64 28.04 2.64 28.04 2.3 28.78 2.3 28.78 1.62 29.41 1.62 29.41 2.69 29.57 2.69 29.57 1.46 ;
      POLYGON 26.25 1.12 26.25 2.14 25.225 2.14 25.225 1.75 25.065 1.75 25.065 2.3 26.41 2.3 26.41 1.28 27.04 1.28 27.04 2.48 26.99 2.48 26.99 2.64 27.25 2.64 27.25 2.48 27.2 2.48 27.2 1.28 27.25 1.28 27.25 1.12 ;
      POLYGON 3.495 0.73 3.495 0.78 2.705 0.78 2.705 2.755 2.68 2.755 2.68 3.045 2.89 3.045 2.89 2.755 2.865 2.755 2.865 0.94 3.495 0.94 3.495 0.99 3.655 0.99 3.655 0.73 ;
      POLYGON 14.535 0.73 14.535 0.78 13.745 0.78 13.745 2.755 13.72 2.755 13.72 3.045 13.93 3.045 13.93 2.755 13.905 2.755 13.905 0.94 14.535 0.94 14.535 0.99 14.695 0.99 14.695 0.73 ;
      POLYGON 39.545 0.73 39.545 0.99 39.705 0.99 39.705 0.94 40.335 0.94 40.335 2.755 40.31 2.755 40.31 3.045 40.52 3.045 40.52 2.755 40.495 2.755 40.495 0.78 39.705 0.78 39.705 0.73 ;
      POLYGON 12.58 1.12 12.58 1.395 12.555 1.395 12.555 1.8 12.53 1.8 12.53 1.96 12.79 1.96 12.79 1.8 12.765 1.8 12.765 1.395 12.74 1.395 12.74 1.12 ;
      POLYGON 23.62 1.12 23.62 1.395 23.595 1.395 23.595 1.8 23.57 1.8 23.57 1.96 23.83 1.96 23.83 1.8 23.805 1.8 23.805 1.395 23.78 1.395 23.78 1.12 ;
      POLYGON 30.46 1.12 30.46 1.395 30.435 1.395 30.435 1.8 30.41 1.8 30.41 1.96 30.67 1.96 30.67 1.8 30.645 1.8 30.645 1.395 30.62 1.395 30.62 1.12 ;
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
