# ----------------------------------------------------------------------------
# tspc_dff_1.lef
# Abstract written by the decimator-cells generator
# ----------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tspc_dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tspc_dff_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3354 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.235 1.55 2.395 1.6 ;
        RECT 2.665 1.575 3.095 1.6 ;
        RECT 2.235 1.6 3.095 1.76 ;
        RECT 2.665 1.76 3.095 1.785 ;
        RECT 2.235 1.76 2.395 1.81 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1872 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.305 1.97 0.465 1.995 ;
        RECT 0.265 1.995 0.695 2.205 ;
        RECT 0.305 2.205 0.465 2.23 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4896 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.15 0.65 4.31 0.735 ;
        RECT 4.105 0.735 4.535 0.945 ;
        RECT 4.15 0.945 4.31 1.18 ;
        RECT 4.15 1.18 4.4 1.34 ;
        RECT 4.24 1.34 4.4 2.58 ;
        RECT 4.15 2.58 4.4 2.81 ;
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
        RECT 2.11 0 2.27 0.76 ;
        RECT 3.64 0 3.8 0.91 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 3.13 0.5 3.29 0.55 ;
        RECT 3.13 0.55 3.44 0.76 ;
        RECT 3.28 0.76 3.44 1.18 ;
        RECT 3.28 1.18 3.92 1.39 ;
        RECT 3.28 1.39 3.97 1.6 ;
        RECT 3.28 1.6 4.055 1.76 ;
        RECT 3.64 1.76 4.055 1.97 ;
        RECT 3.76 1.97 4.055 2.02 ;
        RECT 3.76 2.02 3.92 2.23 ;
        RECT 3.28 2.23 3.92 2.39 ;
        RECT 3.28 2.39 3.44 2.58 ;
        RECT 3.13 2.58 3.44 2.81 ;
        RECT 3.13 2.81 3.29 3.18 ;
        RECT 0.18 0.65 0.34 1.18 ;
        RECT 0.18 1.18 1.04 1.34 ;
        RECT 0.435 1.34 1.04 1.55 ;
        RECT 0.88 1.55 1.04 1.6 ;
        RECT 0.88 1.6 1.81 1.76 ;
        RECT 0.945 1.76 1.52 1.97 ;
        RECT 0.945 1.97 1.105 2.23 ;
        RECT 0.88 2.23 1.105 2.39 ;
        RECT 0.88 2.39 1.04 2.58 ;
        RECT 0.88 2.58 1.36 2.86 ;
        RECT 0.815 2.86 1.36 3.23 ;
        RECT 1.6 0.65 1.76 0.97 ;
        RECT 1.6 0.97 3.085 1.13 ;
        RECT 2.8 1.97 2.96 2.02 ;
        RECT 2.11 2.02 2.96 2.18 ;
        RECT 2.8 2.18 2.96 2.23 ;
        RECT 2.11 2.18 2.27 3.18 ;
  END
END tspc_dff_1

END LIBRARY
