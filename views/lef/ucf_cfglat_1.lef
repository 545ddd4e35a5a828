VERSION 5.7 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR "/" ;

MACRO ucf_cfglat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ucf_cfglat_1 0 0 ;
  SIZE 6.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.95 1.495 2.16 1.535 ;
        RECT 1.95 1.535 2.415 1.745 ;
        RECT 1.95 1.745 2.16 2.265 ;
    END
  END D
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.93 1.015 1.14 1.055 ;
        RECT 0.93 1.055 2.925 1.265 ;
        RECT 0.93 1.265 1.14 1.305 ;
        RECT 2.46 1.015 2.67 1.055 ;
        RECT 2.46 1.265 2.925 1.305 ;
        RECT 2.715 1.305 2.925 1.535 ;
        RECT 2.715 1.535 3.18 1.745 ;
        RECT 2.97 1.745 3.18 2.265 ;
    END
  END EN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.75 0.55 6.24 0.83 ;
        RECT 5.75 2.73 6.01 3.23 ;
        RECT 5.775 0.545 6.24 0.55 ;
        RECT 5.775 1.535 6.24 1.745 ;
        RECT 5.775 1.745 5.985 2.73 ;
        RECT 6.03 0.83 6.24 1.535 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
        RECT 0.65 2.95 0.91 3.56 ;
        RECT 1.67 2.95 1.93 3.56 ;
        RECT 3.71 2.95 3.97 3.56 ;
        RECT 4.73 2.95 4.99 3.56 ;
        RECT 6.26 2.73 6.52 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 0.65 0.22 0.91 0.83 ;
        RECT 1.67 0.22 1.93 0.83 ;
        RECT 3.71 0.22 3.97 0.83 ;
        RECT 5.24 0.22 5.5 0.83 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.14 0.545 0.43 2.495 ;
        RECT 0.14 2.495 2.67 2.705 ;
        RECT 0.14 2.705 0.43 3.23 ;
        RECT 2.46 1.975 2.67 2.495 ;
        RECT 2.46 2.705 2.67 2.745 ;
        RECT 2.69 0.55 3.435 0.755 ;
        RECT 2.69 0.755 2.95 0.83 ;
        RECT 2.69 2.765 3.18 3.23 ;
        RECT 2.715 0.545 3.435 0.55 ;
        RECT 2.97 2.495 5.475 2.705 ;
        RECT 2.97 2.705 3.18 2.765 ;
        RECT 3.225 0.755 3.435 1.055 ;
        RECT 3.225 1.055 5.73 1.265 ;
        RECT 3.48 1.265 5.25 2.495 ;
        RECT 3.68 1.01 5.25 1.055 ;
        RECT 3.68 2.705 5.25 2.77 ;
        RECT 4.15 0.545 5.06 1.01 ;
        RECT 4.15 2.77 4.55 3.23 ;
        RECT 5.17 2.77 5.25 2.95 ;
        RECT 5.17 2.95 5.5 3.23 ;
        RECT 5.265 2.705 5.475 2.95 ;
        RECT 5.52 1.015 5.73 1.055 ;
        RECT 5.52 1.265 5.73 1.305 ;
  END
END ucf_cfglat_1

END LIBRARY
