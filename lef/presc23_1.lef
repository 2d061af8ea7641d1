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
  SIZE 9.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7306 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.32 1.155 3.61 1.365 ;
        RECT 3.335 1.365 3.595 1.55 ;
        RECT 1.965 1.55 2.125 1.575 ;
        RECT 1.965 1.575 2.445 1.785 ;
        RECT 1.965 1.785 2.125 1.81 ;
        RECT 5.545 1.115 5.755 1.155 ;
        RECT 5.545 1.155 5.975 1.365 ;
        RECT 5.545 1.365 5.965 1.405 ;
        RECT 5.805 1.405 5.965 2.23 ;
    END
  END CLK
  PIN MC
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 1.155 1.175 1.365 ;
        RECT 0.88 1.365 1.105 1.55 ;
        RECT 0.895 1.55 1.105 1.6 ;
        RECT 0.895 1.6 1.155 1.76 ;
    END
  END MC
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.748 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.24 1.47 0.53 1.785 ;
        RECT 8.52 0.66 8.68 0.735 ;
        RECT 8.425 0.735 8.855 0.945 ;
        RECT 8.52 0.945 8.68 2.415 ;
        RECT 8.455 2.415 8.745 2.625 ;
        RECT 8.52 2.625 8.68 3.15 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.12 4 ;
        RECT 0.69 2.21 0.85 3.78 ;
        RECT 3.64 2.96 3.8 3.78 ;
        RECT 4.66 3.02 4.82 3.78 ;
        RECT 6.79 2.58 6.95 3.78 ;
        RECT 8.01 2.21 8.17 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
        RECT 0.18 0 0.34 1.26 ;
        RECT 1.71 0 1.87 0.91 ;
        RECT 3.13 0 3.29 0.91 ;
        RECT 4.66 0 4.82 1.26 ;
        RECT 6.59 0 6.75 0.91 ;
        RECT 8.01 0 8.17 1.26 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 7.5 0.65 7.66 0.97 ;
        RECT 7.37 0.97 7.66 1.13 ;
        RECT 8.03 1.6 8.29 1.76 ;
        RECT 7.37 1.13 7.53 1.81 ;
        RECT 8.03 1.76 8.24 1.81 ;
        RECT 7.37 1.81 8.24 1.97 ;
        RECT 7.37 1.97 7.76 2.39 ;
        RECT 7.5 2.39 7.76 3.23 ;
        RECT 2.195 0.695 2.405 0.76 ;
        RECT 2.09 0.76 2.405 0.985 ;
        RECT 2.09 0.985 2.25 1.18 ;
        RECT 1.58 1.18 2.25 1.34 ;
        RECT 1.58 1.34 1.74 1.6 ;
        RECT 1.405 1.6 1.74 1.76 ;
        RECT 3.575 0.735 3.865 0.76 ;
        RECT 4.15 0.65 4.31 0.76 ;
        RECT 3.575 0.76 4.31 0.92 ;
        RECT 3.575 0.92 3.865 0.945 ;
        RECT 4.15 0.92 4.31 1.6 ;
        RECT 4.15 1.6 4.615 1.76 ;
        RECT 4.15 2.44 4.615 2.6 ;
        RECT 4.15 2.6 4.31 3.23 ;
        RECT 1.135 0.63 1.425 0.945 ;
        RECT 1.645 1.995 1.935 2.205 ;
        RECT 1.71 2.205 1.87 2.44 ;
        RECT 2.22 2.21 2.38 2.44 ;
        RECT 1.71 2.44 2.38 2.6 ;
        RECT 2.22 2.6 2.38 2.86 ;
        RECT 2.22 2.86 2.83 3.02 ;
        RECT 2.22 3.02 2.38 3.15 ;
        RECT 5.17 0.66 5.33 1.6 ;
        RECT 5.04 1.6 5.525 1.76 ;
        RECT 5.04 1.76 5.2 2.65 ;
        RECT 5.04 2.65 5.33 2.81 ;
        RECT 5.17 2.81 5.33 3.07 ;
        RECT 5.57 3.02 5.73 3.07 ;
        RECT 5.17 3.07 5.73 3.23 ;
        RECT 5.57 3.23 5.73 3.28 ;
        RECT 2.62 0.65 2.78 1.18 ;
        RECT 2.62 1.18 2.96 1.34 ;
        RECT 2.8 1.34 2.96 1.81 ;
        RECT 2.8 1.81 3.035 1.97 ;
        RECT 3.76 2.02 4.105 2.18 ;
        RECT 2.875 1.97 3.035 2.23 ;
        RECT 2.875 2.23 3.29 2.39 ;
        RECT 3.13 2.39 3.29 2.44 ;
        RECT 3.76 2.18 3.92 2.44 ;
        RECT 3.13 2.44 3.92 2.6 ;
        RECT 3.13 2.6 3.29 3.18 ;
        RECT 5.68 0.65 5.84 0.76 ;
        RECT 5.68 0.76 6.32 0.92 ;
        RECT 6.16 0.92 6.32 1.39 ;
        RECT 6.16 1.39 7.005 1.55 ;
        RECT 6.795 1.55 7.005 1.6 ;
        RECT 6.795 1.6 7.055 1.76 ;
        RECT 6.16 1.55 6.32 2.58 ;
        RECT 6.08 2.58 6.32 2.81 ;
        RECT 6.08 2.81 6.24 3.18 ;
        RECT 0.18 2.21 0.34 2.795 ;
        RECT 0.18 2.795 0.49 3.085 ;
        RECT 0.18 3.085 0.34 3.15 ;
        RECT 1.2 2.21 1.36 2.835 ;
        RECT 1.135 2.835 1.425 3.045 ;
        RECT 1.2 3.045 1.36 3.15 ;
      LAYER Metal2 ;
        RECT 5.55 1.115 5.75 1.16 ;
        RECT 2.6 1.16 5.75 1.36 ;
        RECT 5.55 1.36 5.75 1.405 ;
        RECT 2.6 1.36 2.8 1.58 ;
        RECT 2.155 1.58 2.8 1.78 ;
        RECT 0.24 1.58 0.53 1.78 ;
        RECT 0.285 1.78 0.485 2 ;
        RECT 0.285 2 0.87 2.2 ;
        RECT 0.67 2.2 0.87 2.42 ;
        RECT 0.67 2.42 8.745 2.62 ;
        RECT 2.2 0.695 2.4 0.74 ;
        RECT 2.2 0.74 3.865 0.94 ;
        RECT 2.2 0.94 2.4 0.985 ;
        RECT 1.135 0.74 1.425 0.94 ;
        RECT 1.18 0.94 1.38 2 ;
        RECT 1.18 2 1.935 2.2 ;
        RECT 0.285 2.795 0.485 2.84 ;
        RECT 0.285 2.84 1.425 3.04 ;
        RECT 0.285 3.04 0.485 3.085 ;
  END
END presc23_1

END LIBRARY
