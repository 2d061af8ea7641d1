# ----------------------------------------------------------------------------
# tspc_div2_1.lef
# Abstract written by the decimator-cells generator
# ----------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tspc_div2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tspc_div2_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3744 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 1.155 1.175 1.365 ;
        RECT 0.945 1.365 1.105 1.6 ;
        RECT 2.235 1.55 2.395 1.6 ;
        RECT 0.945 1.6 2.395 1.76 ;
        RECT 2.235 1.76 2.395 1.81 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4896 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.15 0.65 4.31 0.97 ;
        RECT 4.15 0.97 4.4 1.13 ;
        RECT 4.24 1.13 4.4 1.6 ;
        RECT 4.02 1.6 4.4 1.76 ;
        RECT 4.02 1.76 4.18 1.995 ;
        RECT 4.02 1.995 4.535 2.205 ;
        RECT 4.02 2.205 4.4 2.81 ;
        RECT 4.15 2.81 4.31 3.18 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.18 2.58 0.34 3.78 ;
        RECT 2.62 2.58 2.78 3.78 ;
        RECT 3.64 2.58 3.8 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.69 0 0.85 0.91 ;
        RECT 2.11 0 2.27 0.91 ;
        RECT 3.64 0 3.8 0.91 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.935 0.65 3.29 0.945 ;
        RECT 3.215 1.155 3.505 1.365 ;
        RECT 3.28 1.365 3.44 1.81 ;
        RECT 3.28 1.81 3.595 1.97 ;
        RECT 0.155 1.955 0.365 2.39 ;
        RECT 3.13 2.58 3.29 2.795 ;
        RECT 3.105 2.795 3.315 3.085 ;
        RECT 3.13 3.085 3.29 3.18 ;
        RECT 0.18 0.65 0.34 1.18 ;
        RECT 0.18 1.18 0.56 1.34 ;
        RECT 0.4 1.34 0.56 1.6 ;
        RECT 0.4 1.6 0.72 1.76 ;
        RECT 0.56 1.76 0.72 2.02 ;
        RECT 0.56 2.02 0.85 2.18 ;
        RECT 1.47 2.02 1.81 2.18 ;
        RECT 1.47 2.18 1.63 2.58 ;
        RECT 0.69 2.18 0.85 2.65 ;
        RECT 1.2 2.58 1.63 2.65 ;
        RECT 0.69 2.65 1.63 2.81 ;
        RECT 1.2 2.81 1.505 3.02 ;
        RECT 1.2 3.02 1.36 3.18 ;
        RECT 1.6 0.65 1.76 0.97 ;
        RECT 1.47 0.97 1.76 1.18 ;
        RECT 1.47 1.18 3.035 1.34 ;
        RECT 2.875 1.34 3.035 1.6 ;
        RECT 2.8 1.6 3.035 1.76 ;
        RECT 2.8 1.76 2.96 2.02 ;
        RECT 2.11 2.02 3.085 2.18 ;
        RECT 2.11 2.18 3.035 2.39 ;
        RECT 2.11 2.39 2.27 3.18 ;
      LAYER Metal2 ;
        RECT 2.935 0.74 3.46 0.94 ;
        RECT 0.67 0.74 1.125 1.16 ;
        RECT 3.26 0.94 3.46 1.16 ;
        RECT 3.215 1.16 3.505 1.36 ;
        RECT 0.285 1.16 1.125 1.58 ;
        RECT 3.26 1.36 3.46 1.58 ;
        RECT 2.78 1.58 3.46 1.78 ;
        RECT 0.16 1.58 1.38 1.78 ;
        RECT 1.18 1.78 1.38 2 ;
        RECT 2.78 1.78 3.31 2 ;
        RECT 1.18 2 1.65 2.2 ;
        RECT 2.215 2 3.31 2.2 ;
        RECT 0.16 1.78 0.36 2.245 ;
        RECT 1.45 2.2 1.65 2.42 ;
        RECT 2.215 2.2 2.415 2.42 ;
        RECT 1.45 2.42 2.415 2.62 ;
        RECT 1.82 2.62 2.29 3.04 ;
        RECT 3.11 2.2 3.31 3.085 ;
  END
END tspc_div2_1

END LIBRARY
