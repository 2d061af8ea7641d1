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
        RECT 1.705 1.575 2.135 1.785 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1872 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.885 0.585 1.97 ;
        RECT 0.305 1.97 0.585 2.23 ;
        RECT 0.375 2.23 0.585 2.315 ;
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
        RECT 2.11 0 2.27 0.76 ;
        RECT 3.64 0 3.8 0.91 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 3.13 0.5 3.29 0.55 ;
        RECT 3.13 0.55 3.44 0.76 ;
        RECT 3.28 0.76 3.44 1.81 ;
        RECT 3.13 1.81 3.44 2.02 ;
        RECT 3.13 2.02 3.97 2.18 ;
        RECT 3.13 2.18 3.29 3.18 ;
        RECT 0.18 0.65 0.34 0.97 ;
        RECT 0.18 0.97 0.465 1.13 ;
        RECT 0.305 1.13 0.465 1.39 ;
        RECT 1.36 1.34 1.52 1.39 ;
        RECT 0.305 1.39 1.52 1.55 ;
        RECT 1.07 1.55 1.52 2.18 ;
        RECT 1.2 2.18 1.36 3.18 ;
        RECT 1.6 0.65 1.76 0.97 ;
        RECT 1.6 0.97 2.525 1.13 ;
        RECT 2.365 1.13 2.525 1.39 ;
        RECT 2.365 1.39 3.085 1.55 ;
        RECT 2.365 1.55 2.525 2.02 ;
        RECT 2.11 2.02 2.525 2.18 ;
        RECT 2.11 2.18 2.27 3.18 ;
  END
END tspc_dff_1

END LIBRARY
