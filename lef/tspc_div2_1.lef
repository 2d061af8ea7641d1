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
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3744 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.885 1.065 2.02 ;
        RECT 0.83 2.02 1.09 2.18 ;
        RECT 0.855 2.18 1.065 2.315 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4896 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.66 0.65 4.82 0.735 ;
        RECT 4.585 0.735 5.015 0.945 ;
        RECT 4.66 0.945 4.82 1.575 ;
        RECT 4.595 1.575 4.885 1.785 ;
        RECT 4.655 2.415 4.945 2.625 ;
        RECT 4.66 2.625 4.88 2.81 ;
        RECT 4.66 2.81 4.82 3.18 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.18 2.58 0.34 3.78 ;
        RECT 2.62 2.58 2.78 3.78 ;
        RECT 4.15 2.96 4.31 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.69 0 0.85 0.91 ;
        RECT 2.11 0 2.27 0.91 ;
        RECT 4.15 0 4.31 0.76 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.24 1.995 0.53 2.31 ;
        RECT 3.13 0.65 3.29 0.97 ;
        RECT 3.13 0.97 3.44 1.13 ;
        RECT 3.28 1.13 3.44 1.81 ;
        RECT 3 1.81 3.44 1.97 ;
        RECT 3 1.97 3.29 1.995 ;
        RECT 2.735 1.995 3.29 2.205 ;
        RECT 3.13 2.205 3.29 3.18 ;
        RECT 3.64 0.5 3.8 0.55 ;
        RECT 3.64 0.55 3.92 0.76 ;
        RECT 3.76 0.76 3.92 0.97 ;
        RECT 3.76 0.97 4.18 1.13 ;
        RECT 4.02 1.13 4.18 1.6 ;
        RECT 3.64 1.6 4.18 1.76 ;
        RECT 3.64 1.76 3.8 2.02 ;
        RECT 3.64 2.02 4.615 2.18 ;
        RECT 3.64 2.18 3.8 3.23 ;
        RECT 1.07 0.76 1.36 1.18 ;
        RECT 0.56 1.18 1.36 1.34 ;
        RECT 0.18 0.65 0.34 1.6 ;
        RECT 0.56 1.34 0.72 1.6 ;
        RECT 1.2 1.34 1.36 1.6 ;
        RECT 0.18 1.6 0.72 1.76 ;
        RECT 1.2 1.6 1.555 1.76 ;
        RECT 1.27 1.76 1.43 2.58 ;
        RECT 1.2 2.58 1.43 2.81 ;
        RECT 1.2 2.81 1.36 3.18 ;
        RECT 1.6 0.65 1.76 1.18 ;
        RECT 1.6 1.18 2.27 1.34 ;
        RECT 2.11 1.34 2.27 1.39 ;
        RECT 2.8 1.34 2.96 1.39 ;
        RECT 2.11 1.39 2.96 1.55 ;
        RECT 2.8 1.55 2.96 1.6 ;
        RECT 2.11 1.55 2.27 3.18 ;
      LAYER Metal2 ;
        RECT 4.595 1.58 4.9 1.78 ;
        RECT 4.7 1.78 4.9 2.42 ;
        RECT 4.655 2.42 4.945 2.62 ;
        RECT 0.24 2 3.025 2.2 ;
  END
END tspc_div2_1

END LIBRARY
