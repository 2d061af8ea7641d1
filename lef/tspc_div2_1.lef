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
        RECT 1.705 1.575 2.135 1.785 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4896 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.15 0.65 4.31 0.735 ;
        RECT 4.105 0.735 4.535 0.945 ;
        RECT 4.15 0.945 4.31 3.18 ;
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
        RECT 0.335 1.89 0.625 2.205 ;
        RECT 3.13 0.65 3.29 0.97 ;
        RECT 3.13 0.97 3.44 1.13 ;
        RECT 3.28 1.13 3.44 1.995 ;
        RECT 2.935 1.995 3.44 2.02 ;
        RECT 2.935 2.02 3.85 2.18 ;
        RECT 2.935 2.18 3.29 2.205 ;
        RECT 3.13 2.205 3.29 3.18 ;
        RECT 0.18 0.65 0.34 1.18 ;
        RECT 0.18 1.18 0.975 1.34 ;
        RECT 0.815 1.34 0.975 2.23 ;
        RECT 1.36 1.55 1.52 2.23 ;
        RECT 0.815 2.23 1.52 2.39 ;
        RECT 1.2 2.39 1.36 3.18 ;
        RECT 1.6 0.65 1.76 1.18 ;
        RECT 1.6 1.18 2.78 1.34 ;
        RECT 2.32 1.34 2.78 1.6 ;
        RECT 2.32 1.6 3.085 1.76 ;
        RECT 2.32 1.76 2.48 2.23 ;
        RECT 2.11 2.23 2.48 2.39 ;
        RECT 2.11 2.39 2.27 3.18 ;
      LAYER Metal2 ;
        RECT 0.335 2 3.225 2.2 ;
  END
END tspc_div2_1

END LIBRARY
