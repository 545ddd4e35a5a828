VERSION 5.7 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR "/" ;

MACRO ucf_rbuf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ucf_rbuf_4 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.165 1.535 0.63 1.745 ;
        RECT 0.42 1.495 0.63 1.535 ;
        RECT 0.42 1.745 0.63 1.785 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.14 2.25 0.4 3.56 ;
        RECT 2.18 2.25 2.44 3.56 ;
        RECT 3.2 2.25 3.46 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.14 0.22 0.4 1.15 ;
        RECT 2.18 0.22 2.44 1.15 ;
        RECT 3.2 0.22 3.46 1.15 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.44 0.545 1.905 0.55 ;
        RECT 1.44 0.55 1.93 0.755 ;
        RECT 1.67 0.755 1.93 1.15 ;
        RECT 1.67 2.25 1.93 2.305 ;
        RECT 1.695 1.15 1.905 1.305 ;
        RECT 1.695 1.975 1.905 2.25 ;
        RECT 2.69 0.55 2.93 1.15 ;
        RECT 2.69 2.25 2.93 2.305 ;
        RECT 2.715 0.545 2.925 0.55 ;
        RECT 2.715 1.15 2.925 1.535 ;
        RECT 2.715 1.535 2.93 1.745 ;
        RECT 2.715 1.745 2.925 2.25 ;
      LAYER Metal2 ;
        RECT 1.655 1.04 2.93 1.28 ;
        RECT 1.655 1.52 1.945 1.76 ;
        RECT 1.655 2 1.945 2.24 ;
        RECT 1.68 1.28 1.92 1.52 ;
        RECT 1.68 1.76 1.92 2 ;
    END
  END X
  OBS
    LAYER Metal1 ;
        RECT 0.65 0.545 0.91 1.055 ;
        RECT 0.65 1.055 1.14 1.15 ;
        RECT 0.65 2.25 0.91 2.285 ;
        RECT 0.65 2.285 1.14 3.23 ;
        RECT 0.675 1.15 1.14 1.265 ;
        RECT 0.675 2.015 1.14 2.225 ;
        RECT 0.675 2.225 0.91 2.25 ;
        RECT 0.93 1.265 1.14 1.535 ;
        RECT 0.93 1.535 2.16 1.745 ;
        RECT 0.93 1.745 1.14 2.015 ;
        RECT 1.13 2.225 1.14 2.285 ;
        RECT 1.67 2.305 1.93 3.23 ;
        RECT 1.95 1.495 2.16 1.535 ;
        RECT 1.95 1.745 2.16 1.785 ;
        RECT 2.69 2.305 2.95 3.23 ;
        RECT 2.93 0.55 2.95 1.15 ;
        RECT 2.93 1.535 3.97 1.745 ;
        RECT 2.93 2.25 2.95 2.305 ;
        RECT 3.43 1.33 3.97 1.535 ;
        RECT 3.43 1.745 3.97 2.07 ;
        RECT 3.64 0.545 3.97 1.33 ;
        RECT 3.64 2.07 3.97 3.23 ;
    LAYER Metal2 ;
        RECT 2.93 1.04 2.965 1.28 ;
    LAYER Via1 ;
        RECT 1.705 1.065 1.895 1.255 ;
        RECT 1.705 2.025 1.895 2.215 ;
        RECT 2.725 1.065 2.915 1.255 ;
  END
END ucf_rbuf_4

END LIBRARY
