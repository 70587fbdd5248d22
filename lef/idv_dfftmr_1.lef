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
  SIZE 44.64 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 43.705 1.8 43.705 1.96 43.72 1.96 43.72 3.32 43.95 3.32 43.95 1.96 43.965 1.96 43.965 1.8 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 2.025 1.75 2.025 2.755 2 2.755 2 3.045 2.21 3.045 2.21 2.755 2.185 2.755 2.185 1.75 ;
        POLYGON 14.025 1.75 14.025 2.755 14 2.755 14 3.045 14.21 3.045 14.21 2.755 14.185 2.755 14.185 1.75 ;
        POLYGON 30.825 1.75 30.825 2.755 30.8 2.755 30.8 3.045 31.01 3.045 31.01 2.755 30.985 2.755 30.985 1.75 ;
        RECT 0.605 2.14 0.835 3.32 ;
      LAYER Metal2 ;
        RECT 0.555 2.8 1.28 3 ;
        RECT 1.545 2.8 2.27 3 ;
        RECT 13.94 2.8 14.665 3 ;
        RECT 30.345 2.8 31.07 3 ;
      LAYER Metal3 ;
        RECT 0.97 2.8 30.655 3 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 26.54 0.78 26.54 1.96 26.77 1.96 26.77 1.28 27.365 1.28 27.365 2.48 27.315 2.48 27.315 2.64 27.575 2.64 27.575 2.48 27.525 2.48 27.525 1.28 27.575 1.28 27.575 1.12 26.77 1.12 26.77 0.78 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 44.64 4 ;
        RECT 1.63 2.43 1.79 3.78 ;
        RECT 4 2.77 4.16 3.78 ;
        POLYGON 7.9 2.82 7.9 2.98 7.95 2.98 7.95 3.78 8.11 3.78 8.11 2.98 8.16 2.98 8.16 2.82 ;
        POLYGON 11.85 2.82 11.85 2.98 11.9 2.98 11.9 3.78 12.06 3.78 12.06 2.98 12.11 2.98 12.11 2.82 ;
        RECT 13.63 2.43 13.79 3.78 ;
        RECT 16 2.77 16.16 3.78 ;
        POLYGON 19.9 2.82 19.9 2.98 19.95 2.98 19.95 3.78 20.11 3.78 20.11 2.98 20.16 2.98 20.16 2.82 ;
        POLYGON 23.85 2.82 23.85 2.98 23.9 2.98 23.9 3.78 24.06 3.78 24.06 2.98 24.11 2.98 24.11 2.82 ;
        RECT 25.785 2.77 25.945 3.78 ;
        POLYGON 28.895 2.82 28.895 2.98 28.945 2.98 28.945 3.78 29.105 3.78 29.105 2.98 29.155 2.98 29.155 2.82 ;
        RECT 30.43 2.43 30.59 3.78 ;
        RECT 32.8 2.77 32.96 3.78 ;
        POLYGON 36.7 2.82 36.7 2.98 36.75 2.98 36.75 3.78 36.91 3.78 36.91 2.98 36.96 2.98 36.96 2.82 ;
        POLYGON 40.65 2.82 40.65 2.98 40.7 2.98 40.7 3.78 40.86 3.78 40.86 2.98 40.91 2.98 40.91 2.82 ;
        RECT 43.36 2.43 43.52 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 44.64 0.22 ;
        POLYGON 7.95 0 7.95 0.78 7.9 0.78 7.9 0.94 8.16 0.94 8.16 0.78 8.11 0.78 8.11 0 ;
        POLYGON 19.95 0 19.95 0.78 19.9 0.78 19.9 0.94 20.16 0.94 20.16 0.78 20.11 0.78 20.11 0 ;
        POLYGON 25.785 0 25.785 0.78 25.735 0.78 25.735 0.94 25.995 0.94 25.995 0.78 25.945 0.78 25.945 0 ;
        POLYGON 28.945 0 28.945 0.78 28.895 0.78 28.895 0.94 29.155 0.94 29.155 0.78 29.105 0.78 29.105 0 ;
        POLYGON 36.75 0 36.75 0.78 36.7 0.78 36.7 0.94 36.96 0.94 36.96 0.78 36.91 0.78 36.91 0 ;
        RECT 1.63 0 1.79 0.99 ;
        RECT 4 0 4.16 0.99 ;
        RECT 11.9 0 12.06 0.99 ;
        RECT 13.63 0 13.79 0.99 ;
        RECT 16 0 16.16 0.99 ;
        RECT 23.9 0 24.06 0.99 ;
        RECT 30.43 0 30.59 0.99 ;
        RECT 32.8 0 32.96 0.99 ;
        RECT 40.7 0 40.86 0.99 ;
        RECT 43.36 0 43.52 0.99 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 4.37 1.055 4.37 1.345 4.395 1.345 4.395 2.01 4.555 2.01 4.555 1.345 4.58 1.345 4.58 1.055 ;
      POLYGON 16.37 1.055 16.37 1.345 16.395 1.345 16.395 2.01 16.555 2.01 16.555 1.345 16.58 1.345 16.58 1.055 ;
      POLYGON 33.17 1.055 33.17 1.345 33.195 1.345 33.195 2.01 33.355 2.01 33.355 1.345 33.38 1.345 33.38 1.055 ;
      POLYGON 42.52 0.78 42.52 0.94 42.545 0.94 42.545 1.345 42.57 1.345 42.57 2.48 42.52 2.48 42.52 2.64 42.78 2.64 42.78 2.48 42.73 2.48 42.73 1.345 42.755 1.345 42.755 0.94 42.78 0.94 42.78 0.78 ;
      POLYGON 3.605 1.75 3.605 2.075 3.58 2.075 3.58 2.365 3.79 2.365 3.79 2.075 3.765 2.075 3.765 1.75 ;
      POLYGON 5.185 1.75 5.185 2.075 5.16 2.075 5.16 2.365 5.37 2.365 5.37 2.075 5.345 2.075 5.345 1.75 ;
      POLYGON 6.765 1.75 6.765 2.075 6.74 2.075 6.74 2.365 6.95 2.365 6.95 2.075 6.925 2.075 6.925 1.75 ;
      POLYGON 9.135 1.75 9.135 2.075 9.11 2.075 9.11 2.365 9.32 2.365 9.32 2.075 9.295 2.075 9.295 1.75 ;
      POLYGON 10.665 1.8 10.665 1.96 10.69 1.96 10.69 2.365 10.9 2.365 10.9 1.96 10.925 1.96 10.925 1.8 ;
      POLYGON 2.42 1.07 2.42 2.075 2.395 2.075 2.395 2.365 2.42 2.365 2.42 2.69 2.58 2.69 2.58 2.365 2.605 2.365 2.605 2.075 2.58 2.075 2.58 1.07 ;
      POLYGON 3.21 0.73 3.21 2.755 3.185 2.755 3.185 3.045 3.395 3.045 3.395 2.755 3.37 2.755 3.37 0.73 ;
      POLYGON 5.975 1.75 5.975 2.755 5.95 2.755 5.95 3.045 6.16 3.045 6.16 2.755 6.135 2.755 6.135 1.75 ;
      POLYGON 9.875 1.8 9.875 1.96 9.925 1.96 9.925 2.755 9.9 2.755 9.9 3.045 10.11 3.045 10.11 2.755 10.085 2.755 10.085 1.96 10.135 1.96 10.135 1.8 ;
      POLYGON 4.79 0.73 4.79 2.98 5.74 2.98 5.74 2.43 5.58 2.43 5.58 2.82 4.95 2.82 4.95 0.73 ;
      POLYGON 5.58 0.73 5.58 1.395 5.555 1.395 5.555 1.685 5.765 1.685 5.765 1.395 5.74 1.395 5.74 0.73 ;
      POLYGON 8.32 1.395 8.32 1.8 8.295 1.8 8.295 1.96 8.555 1.96 8.555 1.8 8.53 1.8 8.53 1.395 ;
      POLYGON 6.345 1.395 6.345 1.685 6.37 1.685 6.37 2.48 6.32 2.48 6.32 2.64 6.58 2.64 6.58 2.48 6.53 2.48 6.53 1.685 6.555 1.685 6.555 1.395 ;
      POLYGON 8.74 0.73 8.74 2.14 7.715 2.14 7.715 1.75 7.555 1.75 7.555 2.3 8.74 2.3 8.74 2.69 8.9 2.69 8.9 0.94 9.53 0.94 9.53 0.99 9.69 0.99 9.69 0.73 9.53 0.73 9.53 0.78 8.9 0.78 8.9 0.73 ;
      POLYGON 7.16 0.73 7.16 0.78 6.32 0.78 6.32 0.94 7.16 0.94 7.16 2.69 7.32 2.69 7.32 0.73 ;
      POLYGON 26.905 0.415 26.905 0.44 26.18 0.44 26.18 2.01 26.34 2.01 26.34 0.6 26.905 0.6 26.905 0.625 27.195 0.625 27.195 0.6 27.76 0.6 27.76 1.62 28.5 1.62 28.5 1.96 28.76 1.96 28.76 1.8 28.71 1.8 28.71 1.46 27.92 1.46 27.92 0.44 27.195 0.44 27.195 0.415 ;
      POLYGON 12.625 0.415 12.625 0.625 12.69 0.625 12.69 2.14 11.715 2.14 11.715 1.8 11.455 1.8 11.455 1.96 11.505 1.96 11.505 2.3 12.69 2.3 12.69 2.69 12.85 2.69 12.85 0.625 12.915 0.625 12.915 0.415 ;
      POLYGON 10.32 1.07 10.32 1.395 10.295 1.395 10.295 1.685 10.505 1.685 10.505 1.395 10.48 1.395 10.48 1.07 ;
      POLYGON 12.27 1.395 12.27 1.8 12.245 1.8 12.245 1.96 12.505 1.96 12.505 1.8 12.48 1.8 12.48 1.395 ;
      POLYGON 9.505 1.395 9.505 1.685 9.53 1.685 9.53 2.69 9.69 2.69 9.69 1.685 9.715 1.685 9.715 1.395 ;
      POLYGON 11.06 0.78 11.06 0.94 11.11 0.94 11.11 2.82 10.48 2.82 10.48 2.43 10.32 2.43 10.32 2.98 11.27 2.98 11.27 0.94 11.32 0.94 11.32 0.78 ;
      POLYGON 15.605 1.75 15.605 2.075 15.58 2.075 15.58 2.365 15.79 2.365 15.79 2.075 15.765 2.075 15.765 1.75 ;
      POLYGON 17.185 1.75 17.185 2.075 17.16 2.075 17.16 2.365 17.37 2.365 17.37 2.075 17.345 2.075 17.345 1.75 ;
      POLYGON 18.765 1.75 18.765 2.075 18.74 2.075 18.74 2.365 18.95 2.365 18.95 2.075 18.925 2.075 18.925 1.75 ;
      POLYGON 21.135 1.75 21.135 2.075 21.11 2.075 21.11 2.365 21.32 2.365 21.32 2.075 21.295 2.075 21.295 1.75 ;
      POLYGON 22.665 1.8 22.665 1.96 22.69 1.96 22.69 2.365 22.9 2.365 22.9 1.96 22.925 1.96 22.925 1.8 ;
      POLYGON 14.42 1.07 14.42 2.075 14.395 2.075 14.395 2.365 14.42 2.365 14.42 2.69 14.58 2.69 14.58 2.365 14.605 2.365 14.605 2.075 14.58 2.075 14.58 1.07 ;
      POLYGON 15.21 0.73 15.21 2.755 15.185 2.755 15.185 3.045 15.395 3.045 15.395 2.755 15.37 2.755 15.37 0.73 ;
      POLYGON 17.975 1.75 17.975 2.755 17.95 2.755 17.95 3.045 18.16 3.045 18.16 2.755 18.135 2.755 18.135 1.75 ;
      POLYGON 21.875 1.8 21.875 1.96 21.925 1.96 21.925 2.755 21.9 2.755 21.9 3.045 22.11 3.045 22.11 2.755 22.085 2.755 22.085 1.96 22.135 1.96 22.135 1.8 ;
      POLYGON 16.79 0.73 16.79 2.98 17.74 2.98 17.74 2.43 17.58 2.43 17.58 2.82 16.95 2.82 16.95 0.73 ;
      POLYGON 17.58 0.73 17.58 1.395 17.555 1.395 17.555 1.685 17.765 1.685 17.765 1.395 17.74 1.395 17.74 0.73 ;
      POLYGON 20.32 1.395 20.32 1.8 20.295 1.8 20.295 1.96 20.555 1.96 20.555 1.8 20.53 1.8 20.53 1.395 ;
      POLYGON 18.345 1.395 18.345 1.685 18.37 1.685 18.37 2.48 18.32 2.48 18.32 2.64 18.58 2.64 18.58 2.48 18.53 2.48 18.53 1.685 18.555 1.685 18.555 1.395 ;
      POLYGON 20.74 0.73 20.74 2.14 19.715 2.14 19.715 1.75 19.555 1.75 19.555 2.3 20.74 2.3 20.74 2.69 20.9 2.69 20.9 0.94 21.53 0.94 21.53 0.99 21.69 0.99 21.69 0.73 21.53 0.73 21.53 0.78 20.9 0.78 20.9 0.73 ;
      POLYGON 19.16 0.73 19.16 0.78 18.32 0.78 18.32 0.94 19.16 0.94 19.16 2.69 19.32 2.69 19.32 0.73 ;
      POLYGON 24.69 0.44 24.69 2.075 24.665 2.075 24.665 2.14 23.715 2.14 23.715 1.8 23.455 1.8 23.455 1.96 23.505 1.96 23.505 2.3 24.665 2.3 24.665 2.365 24.69 2.365 24.69 2.69 24.85 2.69 24.85 2.365 24.875 2.365 24.875 2.075 24.85 2.075 24.85 0.44 ;
      POLYGON 26.97 1.75 26.97 2.075 26.945 2.075 26.945 2.365 26.97 2.365 26.97 2.98 28.71 2.98 28.71 2.64 29.5 2.64 29.5 1.96 29.55 1.96 29.55 1.8 29.29 1.8 29.29 1.96 29.34 1.96 29.34 2.48 28.55 2.48 28.55 2.82 27.13 2.82 27.13 2.365 27.155 2.365 27.155 2.075 27.13 2.075 27.13 1.75 ;
      POLYGON 22.32 1.07 22.32 1.395 22.295 1.395 22.295 1.685 22.505 1.685 22.505 1.395 22.48 1.395 22.48 1.07 ;
      POLYGON 24.27 1.395 24.27 1.8 24.245 1.8 24.245 1.96 24.505 1.96 24.505 1.8 24.48 1.8 24.48 1.395 ;
      POLYGON 21.505 1.395 21.505 1.685 21.53 1.685 21.53 2.69 21.69 2.69 21.69 1.685 21.715 1.685 21.715 1.395 ;
      POLYGON 23.06 0.78 23.06 0.94 23.11 0.94 23.11 2.82 22.48 2.82 22.48 2.43 22.32 2.43 22.32 2.98 23.27 2.98 23.27 0.94 23.32 0.94 23.32 0.78 ;
      POLYGON 32.405 1.75 32.405 2.075 32.38 2.075 32.38 2.365 32.59 2.365 32.59 2.075 32.565 2.075 32.565 1.75 ;
      POLYGON 33.985 1.75 33.985 2.075 33.96 2.075 33.96 2.365 34.17 2.365 34.17 2.075 34.145 2.075 34.145 1.75 ;
      POLYGON 35.565 1.75 35.565 2.075 35.54 2.075 35.54 2.365 35.75 2.365 35.75 2.075 35.725 2.075 35.725 1.75 ;
      POLYGON 37.935 1.75 37.935 2.075 37.91 2.075 37.91 2.365 38.12 2.365 38.12 2.075 38.095 2.075 38.095 1.75 ;
      POLYGON 39.465 1.8 39.465 1.96 39.49 1.96 39.49 2.365 39.7 2.365 39.7 1.96 39.725 1.96 39.725 1.8 ;
      POLYGON 31.22 1.07 31.22 2.075 31.195 2.075 31.195 2.365 31.22 2.365 31.22 2.69 31.38 2.69 31.38 2.365 31.405 2.365 31.405 2.075 31.38 2.075 31.38 1.07 ;
      POLYGON 32.01 0.73 32.01 2.755 31.985 2.755 31.985 3.045 32.195 3.045 32.195 2.755 32.17 2.755 32.17 0.73 ;
      POLYGON 34.775 1.75 34.775 2.755 34.75 2.755 34.75 3.045 34.96 3.045 34.96 2.755 34.935 2.755 34.935 1.75 ;
      POLYGON 38.675 1.8 38.675 1.96 38.725 1.96 38.725 2.755 38.7 2.755 38.7 3.045 38.91 3.045 38.91 2.755 38.885 2.755 38.885 1.96 38.935 1.96 38.935 1.8 ;
      POLYGON 33.59 0.73 33.59 2.98 34.54 2.98 34.54 2.43 34.38 2.43 34.38 2.82 33.75 2.82 33.75 0.73 ;
      POLYGON 34.38 0.73 34.38 1.395 34.355 1.395 34.355 1.685 34.565 1.685 34.565 1.395 34.54 1.395 34.54 0.73 ;
      POLYGON 37.12 1.395 37.12 1.8 37.095 1.8 37.095 1.96 37.355 1.96 37.355 1.8 37.33 1.8 37.33 1.395 ;
      POLYGON 35.145 1.395 35.145 1.685 35.17 1.685 35.17 2.48 35.12 2.48 35.12 2.64 35.38 2.64 35.38 2.48 35.33 2.48 35.33 1.685 35.355 1.685 35.355 1.395 ;
      POLYGON 37.54 0.73 37.54 2.14 36.515 2.14 36.515 1.75 36.355 1.75 36.355 2.3 37.54 2.3 37.54 2.69 37.7 2.69 37.7 0.94 38.33 0.94 38.33 0.99 38.49 0.99 38.49 0.73 38.33 0.73 38.33 0.78 37.7 0.78 37.7 0.73 ;
      POLYGON 35.96 0.73 35.96 0.78 35.12 0.78 35.12 0.94 35.96 0.94 35.96 2.69 36.12 2.69 36.12 0.73 ;
      POLYGON 27.71 1.8 27.71 1.96 27.735 1.96 27.735 2.365 27.945 2.365 27.945 1.96 27.97 1.96 27.97 1.8 ;
      POLYGON 41.49 0.44 41.49 2.14 40.515 2.14 40.515 1.8 40.255 1.8 40.255 1.96 40.28 1.96 40.28 2.365 40.49 2.365 40.49 2.3 41.49 2.3 41.49 2.69 41.65 2.69 41.65 0.44 ;
      POLYGON 39.12 1.07 39.12 1.395 39.095 1.395 39.095 1.685 39.305 1.685 39.305 1.395 39.28 1.395 39.28 1.07 ;
      POLYGON 41.07 1.395 41.07 1.8 41.045 1.8 41.045 1.96 41.305 1.96 41.305 1.8 41.28 1.8 41.28 1.395 ;
      POLYGON 38.305 1.395 38.305 1.685 38.33 1.685 38.33 2.69 38.49 2.69 38.49 1.685 38.515 1.685 38.515 1.395 ;
      POLYGON 39.86 0.78 39.86 0.94 39.91 0.94 39.91 2.82 39.28 2.82 39.28 2.43 39.12 2.43 39.12 2.98 40.07 2.98 40.07 0.94 40.12 0.94 40.12 0.78 ;
      POLYGON 44.15 0.73 44.15 1.46 42.915 1.46 42.915 1.62 44.15 1.62 44.15 2.69 44.31 2.69 44.31 0.73 ;
      RECT 28.105 1.12 29.945 1.28 ;
      POLYGON 28.945 1.46 28.945 2.14 28.155 2.14 28.155 2.48 28.105 2.48 28.105 2.64 28.365 2.64 28.365 2.3 29.105 2.3 29.105 1.62 29.735 1.62 29.735 2.69 29.895 2.69 29.895 1.46 ;
    LAYER Metal2 ;
      RECT 12.605 0.42 13.33 0.62 ;
      RECT 26.49 0.42 27.215 0.62 ;
      RECT 4.31 1.1 5.035 1.3 ;
      RECT 16.31 1.1 17.035 1.3 ;
      RECT 33.11 1.1 33.835 1.3 ;
      RECT 42.485 1.1 43.21 1.3 ;
      RECT 5.515 1.44 8.57 1.64 ;
      RECT 9.465 1.44 12.52 1.64 ;
      RECT 17.515 1.44 20.57 1.64 ;
      RECT 21.465 1.44 24.52 1.64 ;
      RECT 34.315 1.44 37.37 1.64 ;
      RECT 38.265 1.44 41.32 1.64 ;
      RECT 2.355 2.12 10.94 2.32 ;
      RECT 14.355 2.12 22.94 2.32 ;
      RECT 24.605 2.12 25.33 2.32 ;
      RECT 26.49 2.12 27.215 2.32 ;
      RECT 27.675 2.12 28.4 2.32 ;
      RECT 31.155 2.12 39.74 2.32 ;
      RECT 40.22 2.12 40.945 2.32 ;
      RECT 3.145 2.8 10.15 3 ;
      RECT 15.145 2.8 22.15 3 ;
      RECT 31.945 2.8 38.95 3 ;
    LAYER Metal3 ;
      RECT 13.02 0.42 26.8 0.62 ;
      RECT 4.725 1.1 43.19 1.3 ;
      RECT 25.02 2.12 26.8 2.32 ;
      RECT 28.09 2.12 40.925 2.32 ;
    LAYER Via1 ;
      RECT 12.675 0.425 12.865 0.615 ;
      RECT 26.955 0.425 27.145 0.615 ;
      RECT 4.38 1.105 4.57 1.295 ;
      RECT 16.38 1.105 16.57 1.295 ;
      RECT 33.18 1.105 33.37 1.295 ;
      RECT 42.555 1.105 42.745 1.295 ;
      RECT 5.565 1.445 5.755 1.635 ;
      RECT 6.355 1.445 6.545 1.635 ;
      RECT 8.33 1.445 8.52 1.635 ;
      RECT 9.515 1.445 9.705 1.635 ;
      RECT 10.305 1.445 10.495 1.635 ;
      RECT 12.28 1.445 12.47 1.635 ;
      RECT 17.565 1.445 17.755 1.635 ;
      RECT 18.355 1.445 18.545 1.635 ;
      RECT 20.33 1.445 20.52 1.635 ;
      RECT 21.515 1.445 21.705 1.635 ;
      RECT 22.305 1.445 22.495 1.635 ;
      RECT 24.28 1.445 24.47 1.635 ;
      RECT 34.365 1.445 34.555 1.635 ;
      RECT 35.155 1.445 35.345 1.635 ;
      RECT 37.13 1.445 37.32 1.635 ;
      RECT 38.315 1.445 38.505 1.635 ;
      RECT 39.105 1.445 39.295 1.635 ;
      RECT 41.08 1.445 41.27 1.635 ;
      RECT 2.405 2.125 2.595 2.315 ;
      RECT 3.59 2.125 3.78 2.315 ;
      RECT 5.17 2.125 5.36 2.315 ;
      RECT 6.75 2.125 6.94 2.315 ;
      RECT 9.12 2.125 9.31 2.315 ;
      RECT 10.7 2.125 10.89 2.315 ;
      RECT 14.405 2.125 14.595 2.315 ;
      RECT 15.59 2.125 15.78 2.315 ;
      RECT 17.17 2.125 17.36 2.315 ;
      RECT 18.75 2.125 18.94 2.315 ;
      RECT 21.12 2.125 21.31 2.315 ;
      RECT 22.7 2.125 22.89 2.315 ;
      RECT 24.675 2.125 24.865 2.315 ;
      RECT 26.955 2.125 27.145 2.315 ;
      RECT 27.745 2.125 27.935 2.315 ;
      RECT 31.205 2.125 31.395 2.315 ;
      RECT 32.39 2.125 32.58 2.315 ;
      RECT 33.97 2.125 34.16 2.315 ;
      RECT 35.55 2.125 35.74 2.315 ;
      RECT 37.92 2.125 38.11 2.315 ;
      RECT 39.5 2.125 39.69 2.315 ;
      RECT 40.29 2.125 40.48 2.315 ;
      RECT 0.625 2.805 0.815 2.995 ;
      RECT 2.01 2.805 2.2 2.995 ;
      RECT 3.195 2.805 3.385 2.995 ;
      RECT 5.96 2.805 6.15 2.995 ;
      RECT 9.91 2.805 10.1 2.995 ;
      RECT 14.01 2.805 14.2 2.995 ;
      RECT 15.195 2.805 15.385 2.995 ;
      RECT 17.96 2.805 18.15 2.995 ;
      RECT 21.91 2.805 22.1 2.995 ;
      RECT 30.81 2.805 31 2.995 ;
      RECT 31.995 2.805 32.185 2.995 ;
      RECT 34.76 2.805 34.95 2.995 ;
      RECT 38.71 2.805 38.9 2.995 ;
    LAYER Via2 ;
      RECT 13.07 0.425 13.26 0.615 ;
      RECT 26.56 0.425 26.75 0.615 ;
      RECT 4.775 1.105 4.965 1.295 ;
      RECT 16.775 1.105 16.965 1.295 ;
      RECT 33.575 1.105 33.765 1.295 ;
      RECT 42.95 1.105 43.14 1.295 ;
      RECT 25.07 2.125 25.26 2.315 ;
      RECT 26.56 2.125 26.75 2.315 ;
      RECT 28.14 2.125 28.33 2.315 ;
      RECT 40.685 2.125 40.875 2.315 ;
      RECT 1.02 2.805 1.21 2.995 ;
      RECT 1.615 2.805 1.805 2.995 ;
      RECT 14.405 2.805 14.595 2.995 ;
      RECT 30.415 2.805 30.605 2.995 ;
  END
END idv_dfftmr_1

END LIBRARY
