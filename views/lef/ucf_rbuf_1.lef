VERSION 5.7 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR "/" ;

MACRO ucf_rbuf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ucf_rbuf_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.165 1.055 0.63 1.265 ;
        RECT 0.42 1.015 0.63 1.055 ;
        RECT 0.42 1.265 0.63 2.265 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
        RECT 0.14 2.73 0.4 3.56 ;
        RECT 1.67 2.25 1.93 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.14 0.22 0.4 0.83 ;
        RECT 1.67 0.22 1.93 1.15 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.95 1.535 2.415 1.745 ;
        RECT 2.18 0.55 2.44 1.15 ;
        RECT 2.18 2.25 2.44 3.23 ;
        RECT 2.205 0.545 2.415 0.55 ;
        RECT 2.205 1.15 2.415 1.535 ;
        RECT 2.205 1.745 2.415 2.25 ;
    END
  END X
  OBS
    LAYER Metal1 ;
        RECT 0.65 0.55 1.45 0.83 ;
        RECT 0.65 2.73 0.91 2.765 ;
        RECT 0.65 2.765 1.45 3.23 ;
        RECT 0.675 0.545 1.45 0.55 ;
        RECT 0.675 2.495 1.45 2.705 ;
        RECT 0.675 2.705 0.91 2.73 ;
        RECT 0.93 0.83 1.45 1.495 ;
        RECT 0.93 1.495 1.65 1.785 ;
        RECT 0.93 1.785 1.45 2.495 ;
        RECT 1.13 2.705 1.45 2.765 ;
  END
END ucf_rbuf_1

END LIBRARY
