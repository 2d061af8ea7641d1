# ----------------------------------------------------------------------------
# tspc_nanddff_1.lef
# Abstract written by the decimator-cells generator
# ----------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tspc_nanddff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tspc_nanddff_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3744 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.6 1.97 2.76 1.995 ;
        RECT 2.6 1.995 3.095 2.205 ;
        RECT 2.6 2.205 2.76 2.23 ;
    END
  END CLK
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.234 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 1.555 1.295 1.785 ;
        RECT 4.695 1.885 4.905 2.315 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.234 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.265 1.575 0.695 1.785 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4896 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.17 0.65 5.33 0.735 ;
        RECT 5.065 0.735 5.495 0.945 ;
        RECT 5.135 1.995 5.425 2.205 ;
        RECT 5.2 2.205 5.36 2.58 ;
        RECT 5.17 2.58 5.36 2.81 ;
        RECT 5.17 2.81 5.33 3.18 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 0.69 2.58 0.85 3.78 ;
        RECT 2.93 2.58 3.09 3.78 ;
        RECT 4.66 2.58 4.82 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0.18 0 0.34 1.26 ;
        RECT 2.73 0 2.89 0.91 ;
        RECT 4.66 0 4.82 0.91 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 3.64 0.65 3.8 1.34 ;
        RECT 3.64 1.34 4.055 1.6 ;
        RECT 3.64 1.6 3.8 3.18 ;
        RECT 4.15 0.65 4.31 0.97 ;
        RECT 4.15 0.97 4.4 1.13 ;
        RECT 4.24 1.13 4.4 1.39 ;
        RECT 4.24 1.39 5.125 1.55 ;
        RECT 4.24 1.55 4.4 1.81 ;
        RECT 4.15 1.81 4.4 1.97 ;
        RECT 4.15 1.97 4.31 3.18 ;
        RECT 1.2 0.66 1.36 1.18 ;
        RECT 1.2 1.18 1.74 1.34 ;
        RECT 1.58 1.34 1.74 1.6 ;
        RECT 1.53 1.6 1.79 1.76 ;
        RECT 1.58 1.76 1.74 2.23 ;
        RECT 1.58 2.23 1.87 2.39 ;
        RECT 1.71 2.39 1.87 3.18 ;
        RECT 1.71 0.65 1.87 0.76 ;
        RECT 1.71 0.76 2.38 0.92 ;
        RECT 2.22 0.92 2.38 1.39 ;
        RECT 2.09 1.39 3.44 1.55 ;
        RECT 3.28 1.55 3.44 1.81 ;
        RECT 2.09 1.55 2.25 2.23 ;
        RECT 2.09 2.23 2.38 2.39 ;
        RECT 2.22 2.39 2.38 3.18 ;
        RECT 0.18 2.02 1.36 2.18 ;
        RECT 0.18 2.18 0.34 3.18 ;
        RECT 1.2 2.18 1.36 3.18 ;
      LAYER Metal2 ;
        RECT 1.005 1.58 4.9 1.78 ;
        RECT 4.7 1.78 4.9 2.245 ;
        RECT 5.135 0.74 5.425 0.94 ;
        RECT 5.18 0.94 5.38 2 ;
        RECT 5.135 2 5.425 2.2 ;
  END
END tspc_nanddff_1

END LIBRARY
