# ----------------------------------------------------------------------------
# presc23_1.lef
# Abstract written by the decimator-cells generator
# ----------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO presc23_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN presc23_1 0 0 ;
  SIZE 9.6 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8008 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.385 1.97 3.545 2.02 ;
        RECT 3.385 2.02 5.36 2.18 ;
        RECT 3.385 2.18 3.545 2.23 ;
        RECT 5.2 2.18 5.36 2.415 ;
        RECT 5.065 2.415 5.495 2.44 ;
        RECT 5.065 2.44 5.525 2.6 ;
        RECT 5.065 2.6 5.495 2.625 ;
    END
  END CLK
  PIN MC
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 1.575 1.175 1.785 ;
    END
  END MC
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.748 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.055 0.625 8.265 0.66 ;
        RECT 8.01 0.66 8.265 1.18 ;
        RECT 8.01 1.18 8.72 1.26 ;
        RECT 8.08 1.26 8.72 1.34 ;
        RECT 8.01 2.21 8.17 2.23 ;
        RECT 8.56 1.34 8.72 2.23 ;
        RECT 8.01 2.23 8.72 2.39 ;
        RECT 8.01 2.39 8.17 3.15 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.6 4 ;
        RECT 0.69 2.21 0.85 3.78 ;
        RECT 3.64 2.58 3.8 3.78 ;
        RECT 4.66 3.02 4.82 3.78 ;
        RECT 6.79 2.58 6.95 3.78 ;
        RECT 8.52 2.96 8.68 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
        RECT 0.18 0 0.34 1.26 ;
        RECT 1.71 0 1.87 0.91 ;
        RECT 3.13 0 3.29 0.91 ;
        RECT 4.66 0 4.82 1.26 ;
        RECT 6.59 0 6.75 1.17 ;
        RECT 8.52 0 8.68 0.76 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 7.5 0.66 7.66 1.18 ;
        RECT 7.12 1.18 7.66 1.34 ;
        RECT 7.12 1.34 7.28 1.6 ;
        RECT 7.12 1.6 7.405 1.76 ;
        RECT 7.705 1.6 7.965 1.76 ;
        RECT 7.705 1.76 7.915 1.81 ;
        RECT 7.6 1.81 7.915 1.97 ;
        RECT 7.245 1.76 7.405 2.23 ;
        RECT 7.6 1.97 7.76 2.23 ;
        RECT 7.245 2.23 7.76 2.39 ;
        RECT 7.5 2.39 7.66 3.18 ;
        RECT 4.15 0.65 4.31 0.97 ;
        RECT 4.15 0.97 4.4 1.13 ;
        RECT 4.24 1.13 4.4 1.6 ;
        RECT 4.24 1.6 4.615 1.76 ;
        RECT 1.405 1.6 1.87 1.76 ;
        RECT 1.71 1.76 1.87 2.375 ;
        RECT 1.71 2.375 2.025 2.6 ;
        RECT 1.815 2.6 2.025 2.665 ;
        RECT 3.995 2.375 4.205 2.58 ;
        RECT 3.995 2.58 4.31 2.65 ;
        RECT 4.72 2.39 4.88 2.65 ;
        RECT 3.995 2.65 4.88 2.665 ;
        RECT 4.02 2.665 4.88 2.81 ;
        RECT 4.15 2.81 4.31 3.18 ;
        RECT 0.24 1.47 0.53 1.785 ;
        RECT 9.03 0.5 9.19 0.55 ;
        RECT 9.03 0.55 9.2 0.76 ;
        RECT 9.04 0.76 9.2 1.155 ;
        RECT 8.965 1.155 9.255 1.365 ;
        RECT 9.04 1.365 9.2 2.02 ;
        RECT 9.03 2.02 9.2 2.18 ;
        RECT 9.03 2.18 9.19 3.23 ;
        RECT 1.2 0.65 1.36 1.18 ;
        RECT 1.2 1.18 2.25 1.34 ;
        RECT 2.09 1.34 2.525 1.97 ;
        RECT 2.22 1.97 2.38 3.15 ;
        RECT 5.17 0.66 5.33 1.18 ;
        RECT 5.17 1.18 5.475 1.575 ;
        RECT 5.105 1.575 5.475 1.6 ;
        RECT 5.105 1.6 5.73 1.785 ;
        RECT 5.57 1.785 5.73 2.02 ;
        RECT 5.25 2.835 5.54 3.02 ;
        RECT 5.25 3.02 5.73 3.045 ;
        RECT 5.315 3.045 5.73 3.23 ;
        RECT 5.57 3.23 5.73 3.28 ;
        RECT 2.555 0.63 2.845 0.945 ;
        RECT 3.575 0.735 3.865 0.76 ;
        RECT 3.51 0.76 3.92 1.34 ;
        RECT 3.51 1.34 4.055 1.55 ;
        RECT 3.51 1.55 3.67 1.6 ;
        RECT 3.895 1.55 4.055 1.6 ;
        RECT 2.875 1.6 3.67 1.76 ;
        RECT 2.875 1.76 3.035 2.23 ;
        RECT 2.62 2.23 3.035 2.39 ;
        RECT 2.62 2.39 2.78 2.65 ;
        RECT 3.13 2.58 3.29 2.65 ;
        RECT 2.62 2.65 3.29 2.81 ;
        RECT 3.13 2.81 3.29 3.18 ;
        RECT 5.68 0.57 5.84 0.97 ;
        RECT 5.68 0.97 6.24 1.13 ;
        RECT 5.68 1.13 5.84 1.17 ;
        RECT 6.795 2.02 7.055 2.18 ;
        RECT 6.08 1.13 6.24 2.23 ;
        RECT 6.795 2.18 7.005 2.23 ;
        RECT 6.08 2.23 7.005 2.39 ;
        RECT 6.08 2.39 6.24 3.18 ;
        RECT 0.18 2.21 0.34 2.375 ;
        RECT 0.18 2.375 0.49 2.665 ;
        RECT 0.18 2.665 0.34 3.15 ;
        RECT 1.2 2.21 1.36 2.375 ;
        RECT 1.045 2.375 1.36 2.665 ;
        RECT 1.2 2.665 1.36 3.15 ;
      LAYER Metal2 ;
        RECT 1.82 2.375 2.02 2.42 ;
        RECT 4 2.375 4.2 2.42 ;
        RECT 1.82 2.42 4.2 2.62 ;
        RECT 1.82 2.62 2.02 2.665 ;
        RECT 4 2.62 4.2 2.665 ;
        RECT 2.47 1.16 9.255 1.36 ;
        RECT 2.47 1.36 2.67 1.58 ;
        RECT 0.24 1.58 2.67 1.78 ;
        RECT 5.105 1.58 5.395 1.78 ;
        RECT 5.15 1.78 5.35 2.84 ;
        RECT 5.15 2.84 5.54 3.04 ;
        RECT 2.555 0.74 3.865 0.94 ;
        RECT 0.285 2.375 0.485 2.42 ;
        RECT 1.05 2.375 1.25 2.42 ;
        RECT 0.285 2.42 1.25 2.62 ;
        RECT 0.285 2.62 0.485 2.665 ;
        RECT 1.05 2.62 1.25 2.665 ;
  END
END presc23_1

END LIBRARY
