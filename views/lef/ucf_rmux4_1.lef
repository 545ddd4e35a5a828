VERSION 5.7 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR "/" ;

MACRO ucf_rmux4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ucf_rmux4_1 0 0 ;
  SIZE 13.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.16 2.95 1.42 2.975 ;
        RECT 1.16 2.975 2.415 3.185 ;
        RECT 1.16 3.185 1.42 3.23 ;
        RECT 2.205 2.935 2.415 2.975 ;
        RECT 2.205 3.185 2.415 3.225 ;
      LAYER Metal2 ;
        RECT 2.165 2.96 2.965 3.2 ;
        RECT 2.675 2 2.965 2.24 ;
        RECT 2.675 2.48 2.965 2.72 ;
        RECT 2.7 1.935 2.94 2 ;
        RECT 2.7 2.24 2.94 2.48 ;
        RECT 2.7 2.72 2.94 2.96 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.165 2.455 0.375 2.785 ;
        RECT 1.16 0.55 1.905 0.755 ;
        RECT 1.16 0.755 1.42 0.83 ;
        RECT 1.185 0.545 1.905 0.55 ;
        RECT 1.695 0.755 1.905 1.785 ;
      LAYER Metal2 ;
        RECT 0.16 1.52 1.945 1.76 ;
        RECT 0.16 1.76 0.39 2 ;
        RECT 0.16 2 0.415 2.24 ;
        RECT 0.16 2.24 0.39 2.48 ;
        RECT 0.16 2.48 0.415 2.72 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.99 0.505 4.2 0.545 ;
        RECT 3.99 0.545 4.965 0.55 ;
        RECT 3.99 0.55 4.99 0.755 ;
        RECT 3.99 0.755 4.2 0.795 ;
        RECT 4.73 0.755 4.99 0.83 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.245 2.935 4.455 2.975 ;
        RECT 4.245 2.975 4.99 3.185 ;
        RECT 4.245 3.185 4.455 3.225 ;
        RECT 4.73 2.95 4.99 2.975 ;
        RECT 4.73 3.185 4.99 3.23 ;
      LAYER Metal2 ;
        RECT 4.205 2 5.99 2.24 ;
        RECT 4.205 2.48 4.495 2.72 ;
        RECT 4.205 2.96 4.495 3.2 ;
        RECT 4.23 2.24 4.47 2.48 ;
        RECT 4.23 2.72 4.47 2.96 ;
        RECT 5.76 1.935 5.99 2 ;
    END
  END A3
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.97 1.495 3.18 1.535 ;
        RECT 2.97 1.535 5.73 1.745 ;
        RECT 2.97 1.745 3.18 1.785 ;
        RECT 5.52 1.495 5.73 1.535 ;
        RECT 5.52 1.745 5.73 1.785 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.56 1.015 7.77 1.055 ;
        RECT 7.56 1.055 8.025 1.265 ;
        RECT 7.56 1.265 7.77 1.305 ;
    END
  END S1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 13.92 4 ;
        RECT 3.2 2.95 3.46 3.56 ;
        RECT 7.79 2.95 8.05 3.56 ;
        RECT 11.87 2.73 12.13 3.56 ;
        RECT 13.4 2.25 13.66 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.92 0.22 ;
        RECT 3.2 0.22 3.46 0.83 ;
        RECT 7.79 0.22 8.05 0.83 ;
        RECT 11.87 0.22 12.13 0.83 ;
        RECT 13.4 0.22 13.66 1.15 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.66 1.055 13.15 1.15 ;
        RECT 12.66 1.15 13.125 1.265 ;
        RECT 12.89 0.55 13.15 1.055 ;
        RECT 12.89 2.25 13.15 2.305 ;
        RECT 12.915 0.545 13.125 0.55 ;
        RECT 12.915 1.265 13.125 1.305 ;
        RECT 12.915 1.975 13.125 2.25 ;
      LAYER Metal2 ;
        RECT 12.875 1.04 13.165 1.28 ;
        RECT 12.875 1.52 13.165 1.76 ;
        RECT 12.875 2 13.165 2.24 ;
        RECT 12.9 1.28 13.14 1.52 ;
        RECT 12.9 1.76 13.14 2 ;
    END
  END X
  OBS
    LAYER Metal1 ;
        RECT 0.14 0.545 0.66 0.55 ;
        RECT 0.14 0.55 0.91 0.83 ;
        RECT 0.14 0.83 0.66 1.955 ;
        RECT 0.14 2.95 0.4 3.23 ;
        RECT 0.165 2.785 0.375 2.95 ;
        RECT 0.42 1.955 0.63 1.975 ;
        RECT 0.42 1.975 0.885 2.265 ;
        RECT 0.65 2.95 0.91 3.23 ;
        RECT 0.675 0.545 0.885 0.55 ;
        RECT 0.675 0.83 0.885 1.055 ;
        RECT 0.675 1.055 1.395 1.265 ;
        RECT 0.675 2.495 1.395 2.705 ;
        RECT 0.675 2.705 0.885 2.95 ;
        RECT 1.185 1.265 1.395 2.015 ;
        RECT 1.185 2.015 12.36 2.225 ;
        RECT 1.185 2.225 1.395 2.495 ;
        RECT 2.205 1.495 2.67 1.745 ;
        RECT 2.205 1.745 2.47 1.785 ;
        RECT 2.205 2.455 2.415 2.495 ;
        RECT 2.205 2.495 2.95 2.705 ;
        RECT 2.205 2.705 2.415 2.745 ;
        RECT 2.405 0.545 2.95 0.995 ;
        RECT 2.405 0.995 2.47 1.055 ;
        RECT 2.405 1.055 4.71 1.265 ;
        RECT 2.405 1.265 2.67 1.495 ;
        RECT 2.405 1.785 2.47 2.015 ;
        RECT 2.69 2.95 2.95 3.23 ;
        RECT 2.715 0.995 2.925 1.055 ;
        RECT 2.715 2.705 2.95 2.95 ;
        RECT 3.99 2.455 4.2 2.495 ;
        RECT 3.99 2.495 4.965 2.705 ;
        RECT 3.99 2.705 4.2 2.745 ;
        RECT 4.5 1.015 4.71 1.055 ;
        RECT 4.5 1.265 4.71 1.305 ;
        RECT 4.755 2.455 4.965 2.495 ;
        RECT 4.755 2.705 4.965 2.745 ;
        RECT 5.24 0.55 7.54 0.755 ;
        RECT 5.24 0.755 7.06 0.83 ;
        RECT 5.24 2.95 7.61 3.23 ;
        RECT 5.265 0.545 5.475 0.55 ;
        RECT 5.265 0.83 5.475 1.055 ;
        RECT 5.265 1.055 7.06 1.265 ;
        RECT 5.265 2.495 12.36 2.55 ;
        RECT 5.265 2.55 11.69 2.705 ;
        RECT 5.265 2.705 5.475 2.95 ;
        RECT 5.49 0.465 7.61 0.515 ;
        RECT 5.49 0.515 7.06 0.545 ;
        RECT 5.49 0.545 7.515 0.55 ;
        RECT 5.49 0.83 7.06 0.995 ;
        RECT 5.49 2.285 12.36 2.495 ;
        RECT 5.49 2.705 11.69 2.77 ;
        RECT 5.49 2.77 7.61 2.95 ;
        RECT 5.49 3.23 7.61 3.3 ;
        RECT 6.03 1.265 7.06 1.785 ;
        RECT 6.23 0.995 7.06 1.055 ;
        RECT 6.23 1.785 7.06 1.805 ;
        RECT 6.23 1.805 12.36 2.015 ;
        RECT 6.23 2.225 12.36 2.285 ;
        RECT 7.28 0.755 7.54 0.83 ;
        RECT 7.305 0.515 7.515 0.545 ;
        RECT 7.56 1.535 12.16 1.745 ;
        RECT 7.56 1.745 7.77 1.805 ;
        RECT 8.23 0.465 11.69 0.515 ;
        RECT 8.23 2.77 11.69 3.3 ;
        RECT 8.325 0.545 11.69 1.01 ;
        RECT 8.325 1.01 12.16 1.015 ;
        RECT 8.325 1.015 12.36 1.305 ;
        RECT 8.325 1.305 12.16 1.535 ;
        RECT 8.525 0.515 11.69 0.545 ;
        RECT 8.525 1.745 12.16 1.805 ;
        RECT 12.31 2.55 12.36 3.3 ;
        RECT 12.38 0.465 12.64 0.83 ;
        RECT 12.38 2.73 12.64 2.805 ;
        RECT 12.38 2.805 13.15 3.23 ;
        RECT 12.405 1.495 12.615 1.535 ;
        RECT 12.405 1.535 13.38 1.745 ;
        RECT 12.405 1.745 12.615 1.785 ;
        RECT 12.405 2.455 12.615 2.73 ;
        RECT 12.89 2.305 13.15 2.805 ;
        RECT 13.17 1.495 13.38 1.535 ;
        RECT 13.17 1.745 13.38 1.785 ;
    LAYER Metal2 ;
        RECT 0.125 1.04 2.965 1.28 ;
        RECT 0.125 1.52 0.16 1.76 ;
        RECT 0.125 2 0.16 2.24 ;
        RECT 0.125 2.48 0.16 2.72 ;
        RECT 0.15 1.76 0.16 2 ;
        RECT 0.15 2.24 0.16 2.48 ;
        RECT 0.635 2 2.455 2.24 ;
        RECT 2.165 1.52 2.455 1.76 ;
        RECT 2.165 2.48 2.455 2.72 ;
        RECT 2.19 1.76 2.43 2 ;
        RECT 2.19 2.24 2.43 2.48 ;
        RECT 2.675 1.52 2.965 1.76 ;
        RECT 2.7 1.28 2.94 1.52 ;
        RECT 2.7 1.76 2.94 1.935 ;
        RECT 4.715 2.48 5.515 2.72 ;
        RECT 5.225 2.96 6.025 3.2 ;
        RECT 5.25 2.72 5.49 2.96 ;
        RECT 5.735 0.53 6.025 0.77 ;
        RECT 5.735 1.04 6.025 1.28 ;
        RECT 5.735 1.52 6.025 1.76 ;
        RECT 5.76 0.77 6 1.04 ;
        RECT 5.76 1.28 6 1.52 ;
        RECT 5.76 1.76 6 1.935 ;
        RECT 5.99 1.935 6 2 ;
        RECT 5.99 2 6.025 2.24 ;
        RECT 7.265 0.53 8.575 0.77 ;
        RECT 8.285 1.04 9.085 1.28 ;
        RECT 8.285 1.52 8.575 1.76 ;
        RECT 8.285 2 8.575 2.24 ;
        RECT 8.31 0.77 8.55 1.04 ;
        RECT 8.31 1.28 8.55 1.52 ;
        RECT 8.31 1.76 8.55 2 ;
        RECT 9.305 2 9.595 2.24 ;
        RECT 9.305 2.48 9.595 2.72 ;
        RECT 9.305 2.96 9.595 3.2 ;
        RECT 9.33 2.24 9.57 2.48 ;
        RECT 9.33 2.72 9.57 2.96 ;
        RECT 9.815 1.04 10.105 1.28 ;
        RECT 9.815 1.52 10.105 1.76 ;
        RECT 9.815 2 10.105 2.24 ;
        RECT 9.815 2.48 10.105 2.72 ;
        RECT 9.815 2.96 10.105 3.2 ;
        RECT 9.84 1.28 10.08 1.52 ;
        RECT 9.84 1.76 10.08 2 ;
        RECT 9.84 2.24 10.08 2.48 ;
        RECT 9.84 2.72 10.08 2.96 ;
        RECT 11.855 0.53 12.655 0.77 ;
        RECT 11.855 1.04 12.145 1.28 ;
        RECT 11.855 1.52 12.655 1.76 ;
        RECT 11.855 2 12.145 2.24 ;
        RECT 11.855 2.48 12.655 2.72 ;
        RECT 11.88 0.77 12.12 1.04 ;
        RECT 11.88 1.28 12.12 1.52 ;
        RECT 11.88 1.76 12.12 2 ;
        RECT 11.88 2.24 12.12 2.48 ;
    LAYER Via1 ;
        RECT 0.175 1.065 0.365 1.255 ;
        RECT 0.175 2.505 0.365 2.695 ;
        RECT 0.685 2.025 0.875 2.215 ;
        RECT 1.705 1.545 1.895 1.735 ;
        RECT 2.215 1.545 2.405 1.735 ;
        RECT 2.215 2.505 2.405 2.695 ;
        RECT 2.215 2.985 2.405 3.175 ;
        RECT 4.255 2.985 4.445 3.175 ;
        RECT 4.765 2.505 4.955 2.695 ;
        RECT 5.785 0.555 5.975 0.745 ;
        RECT 5.785 2.985 5.975 3.175 ;
        RECT 7.315 0.555 7.505 0.745 ;
        RECT 8.335 2.025 8.525 2.215 ;
        RECT 8.845 1.065 9.035 1.255 ;
        RECT 9.355 2.025 9.545 2.215 ;
        RECT 9.355 2.985 9.545 3.175 ;
        RECT 9.865 1.065 10.055 1.255 ;
        RECT 9.865 2.025 10.055 2.215 ;
        RECT 9.865 2.985 10.055 3.175 ;
        RECT 12.415 0.555 12.605 0.745 ;
        RECT 12.415 1.545 12.605 1.735 ;
        RECT 12.415 2.505 12.605 2.695 ;
        RECT 12.925 1.065 13.115 1.255 ;
        RECT 12.925 2.025 13.115 2.215 ;
  END
END ucf_rmux4_1

END LIBRARY
