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
        RECT 0.14 0.55 0.4 0.83 ;
        RECT 0.14 2.95 0.4 3.23 ;
        RECT 0.165 0.545 0.375 0.55 ;
        RECT 0.165 0.83 0.375 1.535 ;
        RECT 0.165 1.535 2.67 1.745 ;
        RECT 0.165 1.745 0.375 2.95 ;
        RECT 1.67 2.935 1.93 3.3 ;
        RECT 2.46 1.495 2.67 1.535 ;
        RECT 2.46 1.745 2.67 2.745 ;
        RECT 2.69 0.55 3.435 0.755 ;
        RECT 2.69 0.755 2.95 0.83 ;
        RECT 2.69 2.935 2.95 3.3 ;
        RECT 2.715 0.545 3.435 0.55 ;
        RECT 3.2 2.95 3.46 3.23 ;
        RECT 3.225 0.505 3.435 0.545 ;
        RECT 3.225 0.755 3.435 0.795 ;
        RECT 3.225 2.495 4.71 2.705 ;
        RECT 3.225 2.705 3.435 2.95 ;
        RECT 3.48 1.535 4.455 1.745 ;
        RECT 3.48 1.745 3.69 2.495 ;
        RECT 3.71 2.935 3.97 3.3 ;
        RECT 4.245 0.505 4.455 1.055 ;
        RECT 4.245 1.055 5.22 1.265 ;
        RECT 4.245 1.265 4.455 1.535 ;
        RECT 4.5 2.455 4.71 2.495 ;
        RECT 4.5 2.705 4.71 2.745 ;
        RECT 4.73 0.465 4.99 0.83 ;
        RECT 5.01 1.015 5.22 1.055 ;
        RECT 5.01 1.265 5.22 1.305 ;
        RECT 5.01 1.495 5.22 2.455 ;
        RECT 5.01 2.455 5.475 2.705 ;
        RECT 5.265 2.705 5.475 2.745 ;
        RECT 5.265 2.935 5.475 2.975 ;
        RECT 5.265 2.975 6.01 3.185 ;
        RECT 5.265 3.185 5.475 3.225 ;
        RECT 5.75 2.95 6.01 2.975 ;
        RECT 5.75 3.185 6.01 3.23 ;
        RECT 5.775 0.505 5.985 0.545 ;
        RECT 5.775 0.545 6.495 0.55 ;
        RECT 5.775 0.55 6.52 0.755 ;
        RECT 5.775 0.755 5.985 0.795 ;
        RECT 6.03 2.455 6.495 2.495 ;
        RECT 6.03 2.495 9.045 2.705 ;
        RECT 6.03 2.705 6.24 2.745 ;
        RECT 6.26 0.755 6.52 0.83 ;
        RECT 6.285 1.055 8.025 1.265 ;
        RECT 6.285 1.265 6.75 1.305 ;
        RECT 6.285 1.305 6.495 2.455 ;
        RECT 6.54 1.015 6.75 1.055 ;
        RECT 6.77 0.55 7.515 0.755 ;
        RECT 6.77 0.755 7.03 0.83 ;
        RECT 6.77 2.95 7.03 2.975 ;
        RECT 6.77 2.975 7.515 3.185 ;
        RECT 6.77 3.185 7.03 3.23 ;
        RECT 6.795 0.505 7.005 0.545 ;
        RECT 6.795 0.545 7.515 0.55 ;
        RECT 6.795 1.495 7.26 1.785 ;
        RECT 6.795 2.935 7.005 2.95 ;
        RECT 6.985 1.975 7.005 2.015 ;
        RECT 6.985 2.015 7.77 2.225 ;
        RECT 6.985 2.225 7.005 2.265 ;
        RECT 7.305 0.505 7.515 0.545 ;
        RECT 7.305 0.755 7.515 0.795 ;
        RECT 7.305 2.935 7.515 2.975 ;
        RECT 7.305 3.185 7.515 3.225 ;
        RECT 7.56 1.975 7.77 2.015 ;
        RECT 7.56 2.225 7.77 2.265 ;
        RECT 7.79 0.55 8.05 1.05 ;
        RECT 7.79 1.05 8.025 1.055 ;
        RECT 7.79 2.95 8.05 3.23 ;
        RECT 7.815 0.545 8.025 0.55 ;
        RECT 7.815 2.705 8.025 2.95 ;
        RECT 8.07 1.495 8.28 1.535 ;
        RECT 8.07 1.535 11.34 1.745 ;
        RECT 8.07 1.745 8.28 1.785 ;
        RECT 8.07 1.975 8.535 2.265 ;
        RECT 8.81 2.95 9.07 3.23 ;
        RECT 8.835 2.015 12.87 2.225 ;
        RECT 8.835 2.225 9.045 2.495 ;
        RECT 8.835 2.705 9.045 2.95 ;
        RECT 9.32 0.55 9.58 0.83 ;
        RECT 9.32 2.73 9.58 3.23 ;
        RECT 9.345 0.545 9.555 0.55 ;
        RECT 9.345 0.83 9.555 1.055 ;
        RECT 9.345 1.055 11.85 1.265 ;
        RECT 9.345 1.265 9.555 1.305 ;
        RECT 9.345 2.455 9.555 2.73 ;
        RECT 9.6 1.975 9.81 2.015 ;
        RECT 9.6 2.225 9.81 2.265 ;
        RECT 10.365 2.455 10.575 2.495 ;
        RECT 10.365 2.495 11.085 2.705 ;
        RECT 10.365 2.705 10.575 2.745 ;
        RECT 10.85 0.55 11.595 0.755 ;
        RECT 10.85 0.755 11.11 0.83 ;
        RECT 10.85 2.95 11.11 3.23 ;
        RECT 10.875 0.505 11.085 0.545 ;
        RECT 10.875 0.545 11.595 0.55 ;
        RECT 10.875 2.455 11.085 2.495 ;
        RECT 10.875 2.705 11.085 2.95 ;
        RECT 11.13 1.495 11.34 1.535 ;
        RECT 11.13 1.745 11.34 1.785 ;
        RECT 11.385 0.505 11.595 0.545 ;
        RECT 11.385 0.755 11.595 0.795 ;
        RECT 11.64 1.015 11.85 1.055 ;
        RECT 11.64 1.265 11.85 1.305 ;
        RECT 11.64 1.495 11.85 1.535 ;
        RECT 11.64 1.535 12.36 1.745 ;
        RECT 11.64 1.745 11.85 1.785 ;
        RECT 11.64 2.455 11.85 2.495 ;
        RECT 11.64 2.495 13.89 2.705 ;
        RECT 11.64 2.705 11.85 2.745 ;
        RECT 12.15 1.015 12.36 1.535 ;
        RECT 12.405 0.505 12.615 0.545 ;
        RECT 12.405 0.545 13.635 0.755 ;
        RECT 12.405 0.755 12.615 0.795 ;
        RECT 12.66 1.015 12.87 2.015 ;
        RECT 12.89 0.755 13.15 0.83 ;
        RECT 13.425 0.755 13.635 1.055 ;
        RECT 13.425 1.055 14.655 1.265 ;
        RECT 13.68 1.495 14.145 1.785 ;
        RECT 13.68 1.785 13.89 2.495 ;
        RECT 13.68 2.705 13.89 2.95 ;
        RECT 13.68 2.95 14.17 3.185 ;
        RECT 13.91 0.465 14.17 0.83 ;
        RECT 13.91 3.185 14.17 3.23 ;
        RECT 14.19 1.015 14.4 1.055 ;
        RECT 14.19 1.265 14.655 1.305 ;
        RECT 14.19 2.015 14.655 2.225 ;
        RECT 14.19 2.225 14.4 2.745 ;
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
