VERSION 5.7 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR "/" ;

MACRO ucf_rmux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ucf_rmux2_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.69 2.95 2.95 3.23 ;
        RECT 2.715 1.975 2.925 2.495 ;
        RECT 2.715 2.495 3.18 2.705 ;
        RECT 2.715 2.705 2.925 2.95 ;
      LAYER Metal2 ;
        RECT 1.69 0.975 1.92 1.04 ;
        RECT 1.69 1.04 1.945 1.28 ;
        RECT 1.69 1.28 1.92 1.52 ;
        RECT 1.69 1.52 1.945 1.76 ;
        RECT 1.69 1.76 1.92 2 ;
        RECT 1.69 2 2.965 2.24 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.69 0.55 3.435 0.755 ;
        RECT 2.69 0.755 2.95 0.83 ;
        RECT 2.715 0.545 3.435 0.55 ;
        RECT 3.225 0.755 3.435 1.015 ;
        RECT 3.225 1.015 3.69 1.265 ;
        RECT 3.48 1.265 3.69 1.305 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.93 1.015 1.14 1.055 ;
        RECT 0.93 1.055 2.67 1.265 ;
        RECT 0.93 1.265 1.14 1.305 ;
        RECT 2.46 1.015 2.67 1.055 ;
        RECT 2.46 1.265 2.67 1.305 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 0.65 2.95 0.91 3.56 ;
        RECT 3.71 2.73 3.97 3.56 ;
        RECT 5.24 2.25 5.5 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0.65 0.22 0.91 0.83 ;
        RECT 3.71 0.22 3.97 0.83 ;
        RECT 5.24 0.22 5.5 1.15 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.5 1.055 4.99 1.15 ;
        RECT 4.5 1.15 4.965 1.265 ;
        RECT 4.73 0.55 4.99 1.055 ;
        RECT 4.73 2.25 4.99 2.305 ;
        RECT 4.755 0.545 4.965 0.55 ;
        RECT 4.755 1.265 4.965 1.305 ;
        RECT 4.755 1.975 4.965 2.25 ;
      LAYER Metal2 ;
        RECT 4.715 1.04 5.005 1.28 ;
        RECT 4.715 1.52 5.005 1.76 ;
        RECT 4.715 2 5.005 2.24 ;
        RECT 4.74 1.28 4.98 1.52 ;
        RECT 4.74 1.76 4.98 2 ;
    END
  END X
  OBS
    LAYER Metal1 ;
        RECT 0.14 0.545 0.43 1.535 ;
        RECT 0.14 1.535 1.65 1.745 ;
        RECT 0.14 1.745 0.43 3.23 ;
        RECT 1.44 1.495 1.65 1.535 ;
        RECT 1.44 1.745 1.65 1.805 ;
        RECT 1.44 1.805 2.19 2.95 ;
        RECT 1.44 2.95 2.44 3.23 ;
        RECT 1.44 3.23 2.19 3.3 ;
        RECT 1.67 0.465 2.44 0.515 ;
        RECT 1.67 0.515 1.93 0.83 ;
        RECT 2.18 0.515 2.44 0.83 ;
        RECT 2.205 1.495 2.415 1.535 ;
        RECT 2.205 1.535 4.2 1.745 ;
        RECT 2.205 1.745 2.415 2.95 ;
        RECT 3.48 1.975 3.945 2.265 ;
        RECT 3.99 1.015 4.2 1.535 ;
        RECT 3.99 1.745 4.2 1.785 ;
        RECT 4.22 0.465 4.48 0.83 ;
        RECT 4.22 2.73 4.48 2.805 ;
        RECT 4.22 2.805 4.99 3.23 ;
        RECT 4.245 1.975 4.455 2.73 ;
        RECT 4.73 2.305 4.99 2.805 ;
        RECT 5.01 1.495 5.475 1.785 ;
    LAYER Metal2 ;
        RECT 1.655 0.53 1.945 0.77 ;
        RECT 1.655 1.04 1.69 1.28 ;
        RECT 1.655 1.52 1.69 1.76 ;
        RECT 1.655 2 1.69 2.24 ;
        RECT 1.655 2.96 3.985 3.2 ;
        RECT 1.68 0.77 1.92 0.975 ;
        RECT 1.68 0.975 1.69 1.04 ;
        RECT 1.68 1.28 1.69 1.52 ;
        RECT 1.68 1.76 1.69 2 ;
        RECT 2.165 0.53 2.455 0.77 ;
        RECT 2.165 1.04 2.455 1.28 ;
        RECT 2.165 1.52 2.455 1.76 ;
        RECT 2.19 0.77 2.43 1.04 ;
        RECT 2.19 1.28 2.43 1.52 ;
        RECT 3.695 0.53 5.515 0.77 ;
        RECT 3.695 1.04 3.985 1.28 ;
        RECT 3.695 1.52 4.495 1.76 ;
        RECT 3.695 2 3.985 2.24 ;
        RECT 3.695 2.48 3.985 2.72 ;
        RECT 3.72 0.77 3.96 1.04 ;
        RECT 3.72 1.28 3.96 1.52 ;
        RECT 3.72 2.24 3.96 2.48 ;
        RECT 3.72 2.72 3.96 2.96 ;
        RECT 4.205 2 4.495 2.24 ;
        RECT 4.23 1.76 4.47 2 ;
        RECT 5.225 1.04 5.515 1.28 ;
        RECT 5.225 1.52 5.515 1.76 ;
        RECT 5.25 0.77 5.49 1.04 ;
        RECT 5.25 1.28 5.49 1.52 ;
    LAYER Via1 ;
        RECT 1.705 0.555 1.895 0.745 ;
        RECT 1.705 2.985 1.895 3.175 ;
        RECT 2.215 0.555 2.405 0.745 ;
        RECT 2.215 1.545 2.405 1.735 ;
        RECT 2.725 2.025 2.915 2.215 ;
        RECT 3.745 2.025 3.935 2.215 ;
        RECT 4.255 0.555 4.445 0.745 ;
        RECT 4.255 2.025 4.445 2.215 ;
        RECT 4.765 1.065 4.955 1.255 ;
        RECT 4.765 2.025 4.955 2.215 ;
        RECT 5.275 1.545 5.465 1.735 ;
  END
END ucf_rmux2_1

END LIBRARY
