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
    PORT
      LAYER Metal1 ;
        RECT 1.84 1.725 2 1.985 ;
        RECT 1.775 1.575 2.065 1.785 ;
        RECT 1.84 1.68 2 1.855 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 1.795 0.56 2.055 ;
        RECT 0.335 1.995 0.625 2.205 ;
        RECT 0.4 1.925 0.56 2.1 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.335 0.76 4.495 3.18 ;
        RECT 4.335 0.65 4.495 0.92 ;
        RECT 4.175 0.735 4.465 0.945 ;
        RECT 4.175 0.76 4.495 0.92 ;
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
        RECT 2.79 2.58 2.95 3.78 ;
        RECT 3.825 2.58 3.985 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.7 0 0.86 0.91 ;
        RECT 2.27 0 2.43 0.76 ;
        RECT 3.825 0 3.985 0.91 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 3.315 1.25 3.475 3.18 ;
        RECT 3.315 0.5 3.475 1.41 ;
        RECT 3.315 1.25 4.1 1.41 ;
        RECT 3.94 1.2 4.1 1.46 ;
        RECT 1.225 1.25 1.385 3.18 ;
        RECT 0.18 0.65 0.34 1.41 ;
        RECT 0.18 1.25 1.525 1.41 ;
        RECT 1.365 1.2 1.525 1.46 ;
        RECT 2.27 0.97 2.43 3.18 ;
        RECT 1.76 0.65 1.92 1.13 ;
        RECT 1.76 0.97 3.08 1.13 ;
        RECT 2.92 0.92 3.08 1.18 ;
  END
END tspc_dff_1

END LIBRARY
