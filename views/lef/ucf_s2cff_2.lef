VERSION 5.7 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR "/" ;

MACRO ucf_s2cff_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ucf_s2cff_2 0 0 ;
  SIZE 12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.285 1.015 6.75 1.305 ;
      LAYER Metal2 ;
        RECT 5.285 1.04 6.535 1.28 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.42 1.015 0.63 1.055 ;
        RECT 0.42 1.055 0.885 1.265 ;
        RECT 0.42 1.265 0.63 2.265 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.34 0.55 10.6 1.15 ;
        RECT 10.34 2.25 10.6 3.23 ;
        RECT 10.365 0.545 10.575 0.55 ;
        RECT 10.365 1.15 10.575 1.305 ;
        RECT 10.365 1.975 10.575 2.25 ;
        RECT 11.13 1.535 11.595 1.745 ;
        RECT 11.36 0.55 11.62 1.15 ;
        RECT 11.36 2.25 11.62 3.23 ;
        RECT 11.385 0.545 11.595 0.55 ;
        RECT 11.385 1.15 11.595 1.535 ;
        RECT 11.385 1.745 11.595 2.25 ;
      LAYER Metal2 ;
        RECT 10.325 1.04 11.635 1.28 ;
        RECT 10.325 1.52 10.615 1.76 ;
        RECT 10.325 2 10.615 2.24 ;
        RECT 10.35 1.28 10.59 1.52 ;
        RECT 10.35 1.76 10.59 2 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12 4 ;
        RECT 0.14 2.95 0.4 3.56 ;
        RECT 1.67 2.95 1.93 3.56 ;
        RECT 3.71 2.95 3.97 3.56 ;
        RECT 5.24 2.73 5.5 3.56 ;
        RECT 7.28 2.95 7.54 3.56 ;
        RECT 9.83 2.95 10.09 3.56 ;
        RECT 10.85 2.25 11.11 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12 0.22 ;
        RECT 0.65 0.22 0.91 0.83 ;
        RECT 4.22 0.22 4.48 1.05 ;
        RECT 5.24 0.22 5.5 0.83 ;
        RECT 7.28 0.22 7.54 0.83 ;
        RECT 9.83 0.22 10.09 0.83 ;
        RECT 10.85 0.22 11.11 1.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.14 0.465 0.4 0.83 ;
        RECT 0.675 2.455 0.885 2.495 ;
        RECT 0.675 2.495 1.14 2.745 ;
        RECT 0.93 2.745 1.14 2.765 ;
        RECT 0.93 2.765 5.06 2.77 ;
        RECT 0.93 2.77 1.49 3.23 ;
        RECT 1.09 0.505 4.04 0.515 ;
        RECT 1.185 0.515 4.04 0.795 ;
        RECT 1.185 1.055 4.04 1.23 ;
        RECT 1.185 1.23 5.985 1.785 ;
        RECT 1.185 1.785 5.785 1.805 ;
        RECT 1.185 1.805 9.84 2.265 ;
        RECT 1.385 0.795 4.04 1.055 ;
        RECT 1.385 2.265 9.84 2.455 ;
        RECT 1.385 2.455 10.065 2.55 ;
        RECT 1.385 2.55 5.06 2.765 ;
        RECT 2.11 2.77 3.53 3.23 ;
        RECT 4.15 2.77 5.06 3.23 ;
        RECT 4.66 0.505 5.06 1.01 ;
        RECT 4.66 1.01 5.985 1.23 ;
        RECT 5.68 0.505 7.1 0.515 ;
        RECT 5.68 0.515 5.785 0.545 ;
        RECT 5.68 0.545 7.005 0.755 ;
        RECT 5.68 0.755 5.985 1.01 ;
        RECT 5.68 2.55 10.065 2.705 ;
        RECT 5.68 2.705 9.84 2.77 ;
        RECT 5.68 2.77 7.1 3.23 ;
        RECT 6.26 0.755 6.52 0.83 ;
        RECT 6.285 1.535 9.84 1.745 ;
        RECT 6.285 1.745 6.495 1.805 ;
        RECT 6.795 0.515 7.005 0.545 ;
        RECT 6.795 0.755 7.005 0.795 ;
        RECT 7.25 1.01 9.84 1.535 ;
        RECT 7.25 1.745 9.84 1.805 ;
        RECT 7.72 0.505 9.65 1.01 ;
        RECT 7.72 2.77 9.65 3.23 ;
        RECT 9.855 1.535 10.83 1.745 ;
        RECT 9.855 1.745 10.065 2.455 ;
        RECT 10.62 1.495 10.83 1.535 ;
        RECT 10.62 1.745 10.83 1.785 ;
    LAYER Metal2 ;
        RECT 0.125 0.53 1.435 0.77 ;
        RECT 0.635 1.52 2.455 1.76 ;
        RECT 0.635 2 0.925 2.24 ;
        RECT 0.635 2.48 0.925 2.72 ;
        RECT 0.66 1.76 0.9 2 ;
        RECT 0.66 2.24 0.9 2.48 ;
        RECT 1.145 2 1.435 2.24 ;
        RECT 1.145 2.48 1.435 2.72 ;
        RECT 1.145 2.96 2.455 3.2 ;
        RECT 1.17 2.24 1.41 2.48 ;
        RECT 1.17 2.72 1.41 2.96 ;
        RECT 2.165 1.04 2.455 1.28 ;
        RECT 2.165 2 2.455 2.24 ;
        RECT 2.165 2.48 2.455 2.72 ;
        RECT 2.19 1.28 2.43 1.52 ;
        RECT 2.19 1.76 2.43 2 ;
        RECT 2.19 2.24 2.43 2.48 ;
        RECT 2.675 0.53 3.985 0.77 ;
        RECT 2.675 1.04 5.285 1.28 ;
        RECT 2.675 1.52 2.965 1.76 ;
        RECT 2.675 2 2.965 2.24 ;
        RECT 2.675 2.48 3.475 2.72 ;
        RECT 2.675 2.96 2.965 3.2 ;
        RECT 2.7 1.28 2.94 1.52 ;
        RECT 2.7 1.76 2.94 2 ;
        RECT 2.7 2.72 2.94 2.96 ;
        RECT 3.185 1.52 5.005 1.76 ;
        RECT 3.185 2 3.475 2.24 ;
        RECT 3.21 1.76 3.45 2 ;
        RECT 3.21 2.24 3.45 2.48 ;
        RECT 4.205 2 4.495 2.24 ;
        RECT 4.205 2.48 4.495 2.72 ;
        RECT 4.205 2.96 6.535 3.2 ;
        RECT 4.23 1.76 4.47 2 ;
        RECT 4.23 2.24 4.47 2.48 ;
        RECT 4.23 2.72 4.47 2.96 ;
        RECT 4.715 2.48 6.025 2.72 ;
        RECT 5.735 1.52 6.025 1.76 ;
        RECT 5.735 2 6.025 2.24 ;
        RECT 5.76 1.76 6 2 ;
        RECT 5.76 2.24 6 2.48 ;
        RECT 6.245 2 7.045 2.24 ;
        RECT 6.245 2.48 6.535 2.72 ;
        RECT 6.27 2.24 6.51 2.48 ;
        RECT 6.27 2.72 6.51 2.96 ;
        RECT 6.755 0.53 8.065 0.77 ;
    LAYER Via1 ;
        RECT 0.175 0.555 0.365 0.745 ;
        RECT 0.685 2.505 0.875 2.695 ;
        RECT 1.195 0.555 1.385 0.745 ;
        RECT 1.195 2.025 1.385 2.215 ;
        RECT 2.215 1.065 2.405 1.255 ;
        RECT 2.215 2.505 2.405 2.695 ;
        RECT 2.215 2.985 2.405 3.175 ;
        RECT 2.725 0.555 2.915 0.745 ;
        RECT 2.725 2.025 2.915 2.215 ;
        RECT 2.725 2.985 2.915 3.175 ;
        RECT 3.745 0.555 3.935 0.745 ;
        RECT 4.765 1.545 4.955 1.735 ;
        RECT 4.765 2.505 4.955 2.695 ;
        RECT 5.785 1.545 5.975 1.735 ;
        RECT 5.785 2.505 5.975 2.695 ;
        RECT 6.295 1.065 6.485 1.255 ;
        RECT 6.805 0.555 6.995 0.745 ;
        RECT 6.805 2.025 6.995 2.215 ;
        RECT 7.825 0.555 8.015 0.745 ;
        RECT 10.375 1.065 10.565 1.255 ;
        RECT 10.375 2.025 10.565 2.215 ;
        RECT 11.395 1.065 11.585 1.255 ;
  END
END ucf_s2cff_2

END LIBRARY
