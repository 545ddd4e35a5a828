VERSION 5.7 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR "/" ;

MACRO ucf_s2cff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ucf_s2cff_1 0 0 ;
  SIZE 11.52 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.245 1.495 4.455 1.535 ;
        RECT 4.245 1.535 6.75 1.745 ;
        RECT 4.245 1.745 4.455 1.785 ;
        RECT 6.54 1.495 6.75 1.535 ;
        RECT 6.54 1.745 6.75 1.785 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.42 1.015 0.63 2.745 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.34 0.55 11.085 0.755 ;
        RECT 10.34 0.755 10.6 0.83 ;
        RECT 10.34 2.73 10.6 3.23 ;
        RECT 10.365 0.545 11.085 0.55 ;
        RECT 10.365 2.015 11.085 2.225 ;
        RECT 10.365 2.225 10.575 2.73 ;
        RECT 10.875 0.755 11.085 2.015 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 11.52 4 ;
        RECT 0.14 2.95 0.4 3.56 ;
        RECT 1.67 2.95 1.93 3.56 ;
        RECT 3.71 2.95 3.97 3.56 ;
        RECT 5.24 2.73 5.5 3.56 ;
        RECT 7.28 2.95 7.54 3.56 ;
        RECT 9.83 2.95 10.09 3.56 ;
        RECT 10.85 2.73 11.11 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.52 0.22 ;
        RECT 0.65 0.22 0.91 0.83 ;
        RECT 4.22 0.22 4.48 1.05 ;
        RECT 5.24 0.22 5.5 0.83 ;
        RECT 7.28 0.22 7.54 0.83 ;
        RECT 9.83 0.22 10.09 0.83 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.14 0.465 0.4 0.83 ;
        RECT 0.93 1.015 1.14 1.535 ;
        RECT 0.93 1.535 2.925 1.745 ;
        RECT 0.93 1.745 1.14 2.265 ;
        RECT 1.16 2.95 1.42 3.23 ;
        RECT 1.185 0.505 1.395 0.545 ;
        RECT 1.185 0.545 1.905 0.55 ;
        RECT 1.185 0.55 1.93 0.755 ;
        RECT 1.185 0.755 1.395 0.795 ;
        RECT 1.185 2.495 2.16 2.705 ;
        RECT 1.185 2.705 1.395 2.95 ;
        RECT 1.44 1.015 1.905 1.305 ;
        RECT 1.44 1.975 1.65 2.015 ;
        RECT 1.44 2.015 2.16 2.225 ;
        RECT 1.44 2.225 1.65 2.265 ;
        RECT 1.67 0.755 1.93 0.83 ;
        RECT 1.695 2.455 2.16 2.495 ;
        RECT 1.695 2.705 2.16 2.745 ;
        RECT 1.95 1.975 2.16 2.015 ;
        RECT 1.95 2.225 2.16 2.265 ;
        RECT 2.18 0.55 2.925 0.755 ;
        RECT 2.18 0.755 2.44 0.83 ;
        RECT 2.18 2.95 2.67 3.185 ;
        RECT 2.18 3.185 2.44 3.23 ;
        RECT 2.205 0.545 2.925 0.55 ;
        RECT 2.46 1.015 2.67 1.055 ;
        RECT 2.46 1.055 3.435 1.265 ;
        RECT 2.46 1.265 2.67 1.305 ;
        RECT 2.46 1.495 2.925 1.535 ;
        RECT 2.46 1.745 2.925 1.785 ;
        RECT 2.46 2.015 2.925 2.265 ;
        RECT 2.46 2.265 2.67 2.95 ;
        RECT 2.715 0.505 2.925 0.545 ;
        RECT 2.715 0.755 2.925 0.795 ;
        RECT 2.715 1.975 2.925 2.015 ;
        RECT 3.2 0.55 3.46 1.05 ;
        RECT 3.2 1.05 3.435 1.055 ;
        RECT 3.2 2.95 3.46 3.23 ;
        RECT 3.225 0.545 3.435 0.55 ;
        RECT 3.225 1.265 3.435 2.495 ;
        RECT 3.225 2.495 4.455 2.705 ;
        RECT 3.225 2.705 3.435 2.95 ;
        RECT 3.735 1.015 3.945 2.265 ;
        RECT 4.22 2.95 4.48 3.23 ;
        RECT 4.245 2.015 8.28 2.225 ;
        RECT 4.245 2.225 4.455 2.495 ;
        RECT 4.245 2.705 4.455 2.95 ;
        RECT 4.73 0.55 4.99 0.83 ;
        RECT 4.73 2.73 4.99 3.23 ;
        RECT 4.755 0.545 4.965 0.55 ;
        RECT 4.755 0.83 4.965 1.055 ;
        RECT 4.755 1.055 5.475 1.265 ;
        RECT 4.755 1.265 4.965 1.305 ;
        RECT 4.755 2.495 4.965 2.73 ;
        RECT 5.01 1.975 5.22 2.015 ;
        RECT 5.01 2.225 5.22 2.265 ;
        RECT 5.265 1.015 5.475 1.055 ;
        RECT 5.265 1.265 5.475 1.305 ;
        RECT 5.775 0.505 5.985 1.015 ;
        RECT 5.775 1.015 6.24 1.265 ;
        RECT 5.775 2.455 6.24 2.745 ;
        RECT 5.775 2.935 5.985 2.975 ;
        RECT 5.775 2.975 6.75 3.185 ;
        RECT 5.775 3.185 5.985 3.225 ;
        RECT 6.03 1.265 6.24 1.305 ;
        RECT 6.26 0.55 7.005 0.755 ;
        RECT 6.26 0.755 6.52 0.83 ;
        RECT 6.26 2.95 6.75 2.975 ;
        RECT 6.26 3.185 6.52 3.23 ;
        RECT 6.285 0.545 7.005 0.55 ;
        RECT 6.54 2.495 8.79 2.705 ;
        RECT 6.54 2.705 6.75 2.95 ;
        RECT 6.795 0.755 7.005 1.055 ;
        RECT 6.795 1.055 8.79 1.265 ;
        RECT 7.05 1.495 7.515 1.785 ;
        RECT 8.07 1.495 8.28 2.015 ;
        RECT 8.07 2.935 8.28 2.975 ;
        RECT 8.07 2.975 9.58 3.185 ;
        RECT 8.07 3.185 8.28 3.225 ;
        RECT 8.3 0.55 8.56 0.83 ;
        RECT 8.325 0.545 8.535 0.55 ;
        RECT 8.325 0.83 8.535 1.055 ;
        RECT 8.58 1.265 8.79 2.495 ;
        RECT 8.58 2.705 8.79 2.745 ;
        RECT 9.09 0.545 9.555 0.55 ;
        RECT 9.09 0.55 9.58 0.83 ;
        RECT 9.09 0.83 9.3 2.95 ;
        RECT 9.09 2.95 9.58 2.975 ;
        RECT 9.32 3.185 9.58 3.23 ;
        RECT 9.6 1.015 9.81 2.745 ;
        RECT 10.365 1.015 10.575 1.785 ;
    LAYER Metal2 ;
        RECT 0.125 0.53 1.435 0.77 ;
        RECT 1.655 1.04 5.005 1.28 ;
        RECT 1.655 2.48 6.025 2.72 ;
        RECT 2.675 0.53 6.025 0.77 ;
        RECT 2.675 1.52 4.495 1.76 ;
        RECT 2.675 2 3.985 2.24 ;
        RECT 4.715 2.96 6.025 3.2 ;
        RECT 5.225 1.04 10.615 1.28 ;
        RECT 7.265 1.52 10.615 1.76 ;
    LAYER Via1 ;
        RECT 0.175 0.555 0.365 0.745 ;
        RECT 1.195 0.555 1.385 0.745 ;
        RECT 1.705 1.065 1.895 1.255 ;
        RECT 1.705 2.505 1.895 2.695 ;
        RECT 2.725 0.555 2.915 0.745 ;
        RECT 2.725 1.545 2.915 1.735 ;
        RECT 2.725 2.025 2.915 2.215 ;
        RECT 3.745 1.065 3.935 1.255 ;
        RECT 3.745 2.025 3.935 2.215 ;
        RECT 4.255 1.545 4.445 1.735 ;
        RECT 4.765 1.065 4.955 1.255 ;
        RECT 4.765 2.985 4.955 3.175 ;
        RECT 5.275 1.065 5.465 1.255 ;
        RECT 5.785 0.555 5.975 0.745 ;
        RECT 5.785 2.505 5.975 2.695 ;
        RECT 5.785 2.985 5.975 3.175 ;
        RECT 7.315 1.545 7.505 1.735 ;
        RECT 10.375 1.065 10.565 1.255 ;
        RECT 10.375 1.545 10.565 1.735 ;
  END
END ucf_s2cff_1

END LIBRARY
