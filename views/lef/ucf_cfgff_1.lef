VERSION 5.7 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR "/" ;

MACRO ucf_cfgff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ucf_cfgff_1 0 0 ;
  SIZE 15.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.52 1.015 5.73 1.055 ;
        RECT 5.52 1.055 5.985 1.265 ;
        RECT 5.52 1.265 5.73 1.975 ;
        RECT 5.52 1.975 5.985 2.265 ;
        RECT 6.795 1.975 6.985 2.265 ;
      LAYER Metal2 ;
        RECT 5.735 2 6.985 2.24 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.695 2.015 2.16 2.225 ;
        RECT 1.95 1.975 2.16 2.015 ;
        RECT 1.95 2.225 2.16 2.745 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.93 0.55 15.19 1.15 ;
        RECT 14.93 2.25 15.19 3.23 ;
        RECT 14.955 0.545 15.165 0.55 ;
        RECT 14.955 1.15 15.165 1.535 ;
        RECT 14.955 1.535 15.42 1.745 ;
        RECT 14.955 1.745 15.165 2.25 ;
    END
  END Q
  PIN SE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.93 1.015 1.14 1.055 ;
        RECT 0.93 1.055 3.18 1.265 ;
        RECT 0.93 1.265 1.14 1.305 ;
        RECT 2.97 1.015 3.18 1.055 ;
        RECT 2.97 1.265 3.18 2.265 ;
    END
  END SE
  PIN SI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.48 1.015 3.69 1.055 ;
        RECT 3.48 1.055 3.945 1.265 ;
        RECT 3.48 1.265 3.69 1.305 ;
    END
  END SI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 15.84 4 ;
        RECT 0.65 2.95 0.91 3.56 ;
        RECT 2.18 2.95 2.44 3.56 ;
        RECT 4.73 2.95 4.99 3.56 ;
        RECT 6.26 2.95 6.52 3.56 ;
        RECT 8.3 2.95 8.56 3.56 ;
        RECT 9.83 2.73 10.09 3.56 ;
        RECT 11.87 2.95 12.13 3.56 ;
        RECT 14.42 2.95 14.68 3.56 ;
        RECT 15.44 2.25 15.7 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.84 0.22 ;
        RECT 0.65 0.22 0.91 0.83 ;
        RECT 1.67 0.22 1.93 0.83 ;
        RECT 3.71 0.22 3.97 0.83 ;
        RECT 5.24 0.22 5.5 0.83 ;
        RECT 8.81 0.22 9.07 1.05 ;
        RECT 9.83 0.22 10.09 0.83 ;
        RECT 11.87 0.22 12.13 0.83 ;
        RECT 14.42 0.22 14.68 0.83 ;
        RECT 15.44 0.22 15.7 1.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.14 0.545 0.43 1.535 ;
        RECT 0.14 1.535 2.67 1.745 ;
        RECT 0.14 1.745 0.43 3.23 ;
        RECT 1.67 2.935 1.93 3.3 ;
        RECT 2.46 1.495 2.67 1.535 ;
        RECT 2.46 1.745 2.67 2.745 ;
        RECT 2.69 0.465 3.53 0.515 ;
        RECT 2.69 0.55 3.435 0.755 ;
        RECT 2.69 0.755 2.95 0.83 ;
        RECT 2.69 2.765 6.01 2.77 ;
        RECT 2.69 2.77 4.55 3.3 ;
        RECT 2.715 0.545 3.435 0.55 ;
        RECT 3.225 0.515 3.435 0.545 ;
        RECT 3.225 0.755 3.435 0.795 ;
        RECT 3.225 2.495 5.475 2.705 ;
        RECT 3.225 2.705 3.435 2.765 ;
        RECT 3.48 1.535 5.22 1.745 ;
        RECT 3.48 1.745 3.69 1.805 ;
        RECT 3.48 1.805 5.22 2.455 ;
        RECT 3.48 2.455 5.475 2.495 ;
        RECT 3.68 2.705 5.02 2.765 ;
        RECT 4.15 0.465 5.06 0.515 ;
        RECT 4.245 0.515 5.02 1.015 ;
        RECT 4.245 1.015 5.22 1.305 ;
        RECT 4.245 1.305 5.02 1.495 ;
        RECT 4.245 1.495 5.22 1.535 ;
        RECT 4.445 1.745 5.22 1.805 ;
        RECT 5.17 2.77 6.01 3.3 ;
        RECT 5.265 2.705 5.475 2.745 ;
        RECT 5.68 0.465 6.01 0.515 ;
        RECT 5.775 0.515 5.985 0.545 ;
        RECT 5.775 0.545 8.63 0.755 ;
        RECT 5.775 0.755 5.985 0.795 ;
        RECT 6.03 2.455 6.495 2.495 ;
        RECT 6.03 2.495 14.43 2.55 ;
        RECT 6.03 2.55 9.65 2.705 ;
        RECT 6.03 2.705 6.24 2.745 ;
        RECT 6.26 0.755 8.63 0.83 ;
        RECT 6.285 1.055 8.63 1.23 ;
        RECT 6.285 1.23 14.655 1.305 ;
        RECT 6.285 1.305 14.43 1.475 ;
        RECT 6.285 1.475 6.495 2.455 ;
        RECT 6.485 0.465 8.63 0.545 ;
        RECT 6.485 0.83 8.63 1.055 ;
        RECT 6.485 2.765 9.65 2.77 ;
        RECT 6.7 2.77 8.12 3.23 ;
        RECT 6.795 1.495 7.26 1.785 ;
        RECT 6.985 1.975 7.005 2.015 ;
        RECT 6.985 2.015 14.655 2.225 ;
        RECT 6.985 2.225 7.005 2.265 ;
        RECT 7.485 1.475 14.43 2.015 ;
        RECT 7.485 2.225 14.43 2.495 ;
        RECT 7.485 2.705 9.65 2.765 ;
        RECT 8.74 2.77 9.65 3.23 ;
        RECT 9.25 0.465 9.65 1.01 ;
        RECT 9.25 1.01 14.43 1.055 ;
        RECT 9.25 1.055 14.655 1.23 ;
        RECT 10.27 0.465 11.69 1.01 ;
        RECT 10.27 2.55 14.43 2.77 ;
        RECT 10.27 2.77 11.69 3.23 ;
        RECT 12.31 0.465 14.24 1.01 ;
        RECT 12.31 2.77 14.24 3.23 ;
        RECT 14.445 1.305 14.655 2.015 ;
    LAYER Metal2 ;
        RECT 1.655 2.96 3.985 3.2 ;
        RECT 3.185 0.53 4.495 0.77 ;
        RECT 4.715 0.53 6.025 0.77 ;
        RECT 4.715 2 5.515 2.24 ;
        RECT 4.715 2.48 5.005 2.72 ;
        RECT 4.715 2.96 5.515 3.2 ;
        RECT 4.74 2.24 4.98 2.48 ;
        RECT 4.74 2.72 4.98 2.96 ;
        RECT 5.225 1.52 7.045 1.76 ;
        RECT 5.225 2.48 6.025 2.72 ;
        RECT 5.25 1.76 5.49 2 ;
        RECT 5.735 2.96 7.045 3.2 ;
        RECT 5.76 2.72 6 2.96 ;
        RECT 6.755 0.53 7.045 0.77 ;
        RECT 6.755 1.04 7.045 1.28 ;
        RECT 6.78 0.77 7.02 1.04 ;
        RECT 6.78 1.28 7.02 1.52 ;
        RECT 6.985 2 7.045 2.24 ;
        RECT 7.265 0.53 10.105 0.77 ;
        RECT 7.265 2 8.065 2.24 ;
        RECT 7.265 2.48 7.555 2.72 ;
        RECT 7.265 2.96 7.555 3.2 ;
        RECT 7.29 2.24 7.53 2.48 ;
        RECT 7.29 2.72 7.53 2.96 ;
        RECT 7.775 1.04 9.595 1.28 ;
        RECT 7.775 1.52 8.065 1.76 ;
        RECT 7.8 1.28 8.04 1.52 ;
        RECT 7.8 1.76 8.04 2 ;
        RECT 8.285 2 10.105 2.24 ;
        RECT 9.305 2.48 10.615 2.72 ;
        RECT 9.815 1.04 10.105 1.28 ;
        RECT 9.815 1.52 10.105 1.76 ;
        RECT 9.84 0.77 10.08 1.04 ;
        RECT 9.84 1.28 10.08 1.52 ;
        RECT 9.84 1.76 10.08 2 ;
        RECT 10.835 0.53 11.125 0.77 ;
        RECT 10.835 1.04 11.125 1.28 ;
        RECT 10.835 1.52 11.125 1.76 ;
        RECT 10.835 2 11.125 2.24 ;
        RECT 10.835 2.48 11.125 2.72 ;
        RECT 10.86 0.77 11.1 1.04 ;
        RECT 10.86 1.28 11.1 1.52 ;
        RECT 10.86 1.76 11.1 2 ;
        RECT 10.86 2.24 11.1 2.48 ;
        RECT 11.345 0.53 12.655 0.77 ;
        RECT 13.895 0.53 14.185 0.77 ;
        RECT 13.895 1.04 14.185 1.28 ;
        RECT 13.895 1.52 14.185 1.76 ;
        RECT 13.92 0.77 14.16 1.04 ;
        RECT 13.92 1.28 14.16 1.52 ;
    LAYER Via1 ;
        RECT 1.705 2.985 1.895 3.175 ;
        RECT 2.725 2.985 2.915 3.175 ;
        RECT 3.235 0.555 3.425 0.745 ;
        RECT 3.745 2.985 3.935 3.175 ;
        RECT 4.255 0.555 4.445 0.745 ;
        RECT 4.765 0.555 4.955 0.745 ;
        RECT 5.275 2.505 5.465 2.695 ;
        RECT 5.275 2.985 5.465 3.175 ;
        RECT 5.785 0.555 5.975 0.745 ;
        RECT 5.785 2.025 5.975 2.215 ;
        RECT 6.805 0.555 6.995 0.745 ;
        RECT 6.805 1.545 6.995 1.735 ;
        RECT 6.805 2.025 6.995 2.215 ;
        RECT 6.805 2.985 6.995 3.175 ;
        RECT 7.315 0.555 7.505 0.745 ;
        RECT 7.315 2.985 7.505 3.175 ;
        RECT 8.335 2.025 8.525 2.215 ;
        RECT 9.355 1.065 9.545 1.255 ;
        RECT 9.355 2.505 9.545 2.695 ;
        RECT 10.375 2.505 10.565 2.695 ;
        RECT 10.885 0.555 11.075 0.745 ;
        RECT 10.885 2.505 11.075 2.695 ;
        RECT 11.395 0.555 11.585 0.745 ;
        RECT 12.415 0.555 12.605 0.745 ;
        RECT 13.945 0.555 14.135 0.745 ;
        RECT 13.945 1.545 14.135 1.735 ;
  END
END ucf_cfgff_1

END LIBRARY
