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
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 2.04 1.04 2.3 ;
        RECT 0.815 1.995 1.105 2.205 ;
        RECT 0.88 2.1 1.04 2.17 ;
        RECT 0.815 1.995 1.105 2.355 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 2.04 0.56 2.3 ;
        RECT 0.335 1.995 0.625 2.205 ;
        RECT 0.4 2.1 0.56 2.17 ;
        RECT 0.335 1.995 0.625 2.355 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.82 0.76 4.98 3.18 ;
        RECT 4.82 0.65 4.98 0.92 ;
        RECT 4.655 0.735 4.945 0.945 ;
        RECT 4.655 0.76 4.98 0.92 ;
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
        RECT 3.01 2.58 3.17 3.78 ;
        RECT 4.31 2.58 4.47 3.78 ;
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
        RECT 2.74 0 2.9 0.91 ;
        RECT 4.31 0 4.47 0.91 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 3.8 1.25 3.96 3.18 ;
        RECT 3.8 0.65 3.96 1.41 ;
        RECT 3.8 1.25 4.585 1.41 ;
        RECT 4.425 1.2 4.585 1.46 ;
        RECT 1.71 1.6 1.87 3.18 ;
        RECT 0.18 0.65 0.34 1.76 ;
        RECT 0.18 1.6 1.87 1.76 ;
        RECT 2.22 1.25 2.38 3.18 ;
        RECT 1.2 0.65 1.36 1.41 ;
        RECT 1.2 1.25 3.565 1.41 ;
        RECT 3.405 1.2 3.565 1.46 ;
  END
END tspc_dff_1

END LIBRARY
