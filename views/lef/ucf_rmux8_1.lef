VERSION 5.7 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR "/" ;

MACRO ucf_rmux8_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ucf_rmux8_1 0 0 ;
  SIZE 37.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.715 1.535 3.18 1.745 ;
        RECT 2.97 1.495 3.18 1.535 ;
        RECT 2.97 1.745 3.18 2.745 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.5 1.495 4.71 1.535 ;
        RECT 4.5 1.535 4.965 1.745 ;
        RECT 4.5 1.745 4.71 1.785 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.775 2.495 6.24 2.705 ;
        RECT 6.03 2.455 6.24 2.495 ;
        RECT 6.03 2.705 6.24 2.745 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.58 1.495 8.79 1.535 ;
        RECT 8.58 1.535 9.045 1.745 ;
        RECT 8.58 1.745 8.79 2.265 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.62 1.495 10.83 1.535 ;
        RECT 10.62 1.535 11.085 1.745 ;
        RECT 10.62 1.745 10.83 1.785 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.66 1.495 12.87 1.535 ;
        RECT 12.66 1.535 13.125 1.745 ;
        RECT 12.66 1.745 12.87 1.785 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.21 1.015 15.42 1.055 ;
        RECT 15.21 1.055 15.675 1.265 ;
        RECT 15.21 1.265 15.42 1.305 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.74 1.015 16.95 1.055 ;
        RECT 16.74 1.055 17.205 1.265 ;
        RECT 16.74 1.265 16.95 1.305 ;
    END
  END A7
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.93 1.975 1.14 2.015 ;
        RECT 0.93 2.015 2.67 2.225 ;
        RECT 0.93 2.225 1.14 2.265 ;
        RECT 2.46 1.975 2.67 2.015 ;
        RECT 2.46 2.225 2.67 2.265 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.31 1.975 20.52 2.015 ;
        RECT 20.31 2.015 21.54 2.225 ;
        RECT 20.31 2.225 20.52 2.265 ;
        RECT 21.33 1.975 21.54 2.015 ;
        RECT 21.33 2.225 21.54 2.265 ;
    END
  END S1
  PIN S2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 31.02 1.495 31.23 1.535 ;
        RECT 31.02 1.535 32.76 1.745 ;
        RECT 31.02 1.745 31.23 1.785 ;
        RECT 32.55 1.495 32.76 1.535 ;
        RECT 32.55 1.745 32.76 1.785 ;
    END
  END S2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 37.44 4 ;
        RECT 0.65 2.95 0.91 3.56 ;
        RECT 3.2 2.95 3.46 3.56 ;
        RECT 7.28 2.95 7.54 3.56 ;
        RECT 11.36 2.95 11.62 3.56 ;
        RECT 15.44 2.95 15.7 3.56 ;
        RECT 19.52 2.95 19.78 3.56 ;
        RECT 23.6 2.95 23.86 3.56 ;
        RECT 27.68 2.95 27.94 3.56 ;
        RECT 30.23 2.95 30.49 3.56 ;
        RECT 34.31 2.95 34.57 3.56 ;
        RECT 36.86 2.25 37.12 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 37.44 0.22 ;
        RECT 0.65 0.22 0.91 0.83 ;
        RECT 2.69 0.22 2.95 0.83 ;
        RECT 4.73 0.22 4.99 0.83 ;
        RECT 6.77 0.22 7.03 0.83 ;
        RECT 8.81 0.22 9.07 0.83 ;
        RECT 10.85 0.22 11.11 0.83 ;
        RECT 12.89 0.22 13.15 0.83 ;
        RECT 14.93 0.22 15.19 0.83 ;
        RECT 16.97 0.22 17.23 0.83 ;
        RECT 19.01 0.22 19.27 0.83 ;
        RECT 21.05 0.22 21.31 0.83 ;
        RECT 23.09 0.22 23.35 0.83 ;
        RECT 25.13 0.22 25.39 0.83 ;
        RECT 27.68 0.22 27.94 0.83 ;
        RECT 29.72 0.22 29.98 0.83 ;
        RECT 31.76 0.22 32.02 0.83 ;
        RECT 34.31 0.22 34.57 0.83 ;
        RECT 36.86 0.22 37.12 1.15 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 36.12 0.545 36.585 0.55 ;
        RECT 36.12 0.55 36.61 0.755 ;
        RECT 36.35 0.755 36.61 1.15 ;
        RECT 36.35 2.25 36.61 2.305 ;
        RECT 36.375 1.15 36.585 1.305 ;
        RECT 36.375 1.975 36.585 2.25 ;
      LAYER Metal2 ;
        RECT 36.335 1.04 36.625 1.28 ;
        RECT 36.335 1.52 36.625 1.76 ;
        RECT 36.335 2 36.625 2.24 ;
        RECT 36.36 1.28 36.6 1.52 ;
        RECT 36.36 1.76 36.6 2 ;
    END
  END X
  OBS
    LAYER Metal1 ;
        RECT 0.14 0.55 0.4 0.83 ;
        RECT 0.14 2.95 0.4 3.23 ;
        RECT 0.165 0.545 0.375 0.55 ;
        RECT 0.165 0.83 0.375 1.055 ;
        RECT 0.165 1.055 14.91 1.265 ;
        RECT 0.165 1.265 0.375 2.95 ;
        RECT 2.69 2.935 2.95 3.3 ;
        RECT 3.48 1.015 3.69 1.055 ;
        RECT 3.48 1.265 3.69 2.745 ;
        RECT 3.71 0.55 4.455 0.755 ;
        RECT 3.71 0.755 3.97 0.83 ;
        RECT 3.71 2.935 3.97 3.3 ;
        RECT 3.735 0.545 4.455 0.55 ;
        RECT 3.99 1.495 4.2 2.015 ;
        RECT 3.99 2.015 4.965 2.225 ;
        RECT 3.99 2.225 4.2 2.265 ;
        RECT 4.22 2.95 4.48 3.23 ;
        RECT 4.245 0.505 4.455 0.545 ;
        RECT 4.245 0.755 4.455 0.795 ;
        RECT 4.245 2.495 5.475 2.705 ;
        RECT 4.245 2.705 4.455 2.95 ;
        RECT 4.73 2.935 4.99 3.3 ;
        RECT 4.755 1.975 4.965 2.015 ;
        RECT 4.755 2.225 4.965 2.265 ;
        RECT 5.265 1.495 5.475 2.015 ;
        RECT 5.265 2.015 6.24 2.225 ;
        RECT 5.265 2.225 5.475 2.495 ;
        RECT 5.775 1.495 6.24 1.785 ;
        RECT 6.03 1.975 6.24 2.015 ;
        RECT 6.03 2.225 6.24 2.265 ;
        RECT 6.54 1.265 6.75 2.495 ;
        RECT 6.54 2.495 7.77 2.705 ;
        RECT 6.77 2.935 7.03 3.3 ;
        RECT 7.05 1.495 7.515 1.535 ;
        RECT 7.05 1.535 8.28 1.745 ;
        RECT 7.05 1.745 7.515 1.785 ;
        RECT 7.05 1.975 7.26 2.015 ;
        RECT 7.05 2.015 8.025 2.225 ;
        RECT 7.05 2.225 7.26 2.265 ;
        RECT 7.56 1.015 7.77 1.055 ;
        RECT 7.56 1.265 7.77 1.305 ;
        RECT 7.56 2.455 7.77 2.495 ;
        RECT 7.56 2.705 7.77 2.745 ;
        RECT 7.79 0.55 8.535 0.755 ;
        RECT 7.79 0.755 8.05 0.83 ;
        RECT 7.79 2.935 8.05 3.3 ;
        RECT 7.815 0.545 8.535 0.55 ;
        RECT 7.815 1.975 8.025 2.015 ;
        RECT 7.815 2.225 8.025 2.265 ;
        RECT 8.07 1.495 8.28 1.535 ;
        RECT 8.07 1.745 8.28 1.785 ;
        RECT 8.3 2.95 8.56 3.23 ;
        RECT 8.325 0.505 8.535 0.545 ;
        RECT 8.325 0.755 8.535 0.795 ;
        RECT 8.325 2.495 9.3 2.705 ;
        RECT 8.325 2.705 8.535 2.95 ;
        RECT 8.81 2.935 9.07 3.3 ;
        RECT 9.09 2.015 18.225 2.225 ;
        RECT 9.09 2.225 9.3 2.495 ;
        RECT 9.345 0.505 9.81 0.795 ;
        RECT 9.345 1.535 9.81 1.785 ;
        RECT 9.345 1.785 9.555 2.015 ;
        RECT 9.6 1.495 9.81 1.535 ;
        RECT 9.855 2.455 10.065 2.495 ;
        RECT 9.855 2.495 15.675 2.705 ;
        RECT 9.855 2.705 10.065 2.745 ;
        RECT 10.85 2.935 11.11 3.3 ;
        RECT 11.385 1.495 11.595 1.535 ;
        RECT 11.385 1.535 12.36 1.745 ;
        RECT 11.385 1.745 11.595 1.785 ;
        RECT 11.64 1.015 11.85 1.055 ;
        RECT 11.64 1.265 11.85 1.305 ;
        RECT 11.87 0.55 12.615 0.755 ;
        RECT 11.87 0.755 12.13 0.83 ;
        RECT 11.87 2.935 12.13 3.3 ;
        RECT 11.895 0.545 12.615 0.55 ;
        RECT 12.15 1.495 12.36 1.535 ;
        RECT 12.15 1.745 12.36 1.785 ;
        RECT 12.38 2.935 12.64 3.3 ;
        RECT 12.405 0.505 12.615 0.545 ;
        RECT 12.405 0.755 12.615 0.795 ;
        RECT 12.89 2.95 13.15 2.975 ;
        RECT 12.89 2.975 13.89 3.185 ;
        RECT 12.89 3.185 13.15 3.23 ;
        RECT 13.425 0.505 13.635 0.545 ;
        RECT 13.425 0.545 14.4 0.755 ;
        RECT 13.425 0.755 13.635 0.795 ;
        RECT 13.425 1.495 13.89 1.785 ;
        RECT 13.68 2.935 13.89 2.975 ;
        RECT 13.68 3.185 13.89 3.225 ;
        RECT 14.19 0.505 14.4 0.545 ;
        RECT 14.19 0.755 14.4 0.795 ;
        RECT 14.19 2.935 14.655 3.225 ;
        RECT 14.7 1.265 14.91 1.535 ;
        RECT 14.7 1.535 15.93 1.745 ;
        RECT 14.93 2.935 15.19 3.3 ;
        RECT 15.465 2.455 15.675 2.495 ;
        RECT 15.465 2.705 15.675 2.745 ;
        RECT 15.72 1.495 15.93 1.535 ;
        RECT 15.72 1.745 15.93 1.785 ;
        RECT 15.95 0.55 16.695 0.755 ;
        RECT 15.95 0.755 16.21 0.83 ;
        RECT 15.95 2.95 16.21 3.23 ;
        RECT 15.975 0.545 16.695 0.55 ;
        RECT 15.975 2.495 17.205 2.705 ;
        RECT 15.975 2.705 16.185 2.95 ;
        RECT 16.23 1.015 16.44 1.495 ;
        RECT 16.23 1.495 16.695 1.785 ;
        RECT 16.46 2.935 16.72 3.3 ;
        RECT 16.485 0.505 16.695 0.545 ;
        RECT 16.485 0.755 16.695 0.795 ;
        RECT 16.97 2.95 17.23 3.23 ;
        RECT 16.995 1.495 17.205 1.535 ;
        RECT 16.995 1.535 17.715 1.745 ;
        RECT 16.995 1.745 17.205 1.785 ;
        RECT 16.995 2.705 17.205 2.95 ;
        RECT 17.505 0.505 17.715 0.545 ;
        RECT 17.505 0.545 17.97 0.795 ;
        RECT 17.505 1.495 17.715 1.535 ;
        RECT 17.505 1.745 17.715 1.785 ;
        RECT 17.505 2.495 17.97 2.745 ;
        RECT 17.505 2.745 17.715 3.225 ;
        RECT 17.76 0.795 17.97 1.055 ;
        RECT 17.76 1.055 21.03 1.265 ;
        RECT 17.76 1.265 17.97 1.305 ;
        RECT 17.76 2.455 17.97 2.495 ;
        RECT 18.015 1.535 24.6 1.745 ;
        RECT 18.015 1.745 18.225 2.015 ;
        RECT 18.27 0.505 18.735 0.795 ;
        RECT 18.525 1.975 18.735 2.015 ;
        RECT 18.525 2.015 20.01 2.225 ;
        RECT 18.525 2.225 18.735 2.265 ;
        RECT 18.525 2.455 18.735 2.495 ;
        RECT 18.525 2.495 23.07 2.705 ;
        RECT 18.525 2.705 18.735 2.745 ;
        RECT 19.01 2.935 19.27 3.3 ;
        RECT 19.8 1.975 20.01 2.015 ;
        RECT 19.8 2.225 20.01 2.265 ;
        RECT 20.03 0.55 20.775 0.755 ;
        RECT 20.03 0.755 20.29 0.83 ;
        RECT 20.03 2.935 20.29 3.3 ;
        RECT 20.055 0.545 20.775 0.55 ;
        RECT 20.54 2.935 20.8 3.3 ;
        RECT 20.565 0.505 20.775 0.545 ;
        RECT 20.565 0.755 20.775 0.795 ;
        RECT 20.82 1.015 21.03 1.055 ;
        RECT 20.82 1.265 21.03 1.305 ;
        RECT 21.05 2.95 21.31 2.975 ;
        RECT 21.05 2.975 22.05 3.185 ;
        RECT 21.05 3.185 21.31 3.23 ;
        RECT 21.33 1.015 21.54 1.055 ;
        RECT 21.33 1.055 24.6 1.265 ;
        RECT 21.33 1.265 21.54 1.305 ;
        RECT 21.585 0.505 21.795 0.545 ;
        RECT 21.585 0.545 22.815 0.755 ;
        RECT 21.585 0.755 21.795 0.795 ;
        RECT 21.84 1.975 22.305 2.265 ;
        RECT 21.84 2.935 22.05 2.975 ;
        RECT 21.84 3.185 22.05 3.225 ;
        RECT 22.35 0.505 22.815 0.545 ;
        RECT 22.35 0.755 22.815 0.795 ;
        RECT 22.35 2.935 22.815 3.225 ;
        RECT 22.86 1.015 23.07 1.055 ;
        RECT 22.86 1.265 23.07 1.305 ;
        RECT 22.86 1.975 23.07 2.015 ;
        RECT 22.86 2.015 24.855 2.225 ;
        RECT 22.86 2.225 23.07 2.265 ;
        RECT 22.86 2.455 23.07 2.495 ;
        RECT 22.86 2.705 23.07 2.745 ;
        RECT 23.09 2.935 23.35 3.3 ;
        RECT 23.625 2.455 24.345 2.745 ;
        RECT 24.11 0.55 24.855 0.755 ;
        RECT 24.11 0.755 24.37 0.83 ;
        RECT 24.11 2.935 24.37 3.3 ;
        RECT 24.135 0.545 24.855 0.55 ;
        RECT 24.39 1.015 24.6 1.055 ;
        RECT 24.39 1.265 24.6 1.305 ;
        RECT 24.39 1.495 24.6 1.535 ;
        RECT 24.39 1.745 24.6 1.785 ;
        RECT 24.39 1.975 24.855 2.015 ;
        RECT 24.39 2.225 24.855 2.265 ;
        RECT 24.62 2.95 24.88 3.23 ;
        RECT 24.645 0.505 24.855 0.545 ;
        RECT 24.645 0.755 24.855 0.795 ;
        RECT 24.645 2.495 25.365 2.705 ;
        RECT 24.645 2.705 24.855 2.95 ;
        RECT 25.13 2.935 25.39 3.3 ;
        RECT 25.155 1.015 25.365 1.055 ;
        RECT 25.155 1.055 30.21 1.265 ;
        RECT 25.155 1.265 25.365 2.495 ;
        RECT 25.665 1.535 27.66 1.745 ;
        RECT 25.665 1.745 25.875 2.265 ;
        RECT 25.665 2.455 25.875 2.495 ;
        RECT 25.665 2.495 27.15 2.705 ;
        RECT 25.665 2.705 25.875 2.745 ;
        RECT 26.175 1.975 26.385 2.015 ;
        RECT 26.175 2.015 27.15 2.225 ;
        RECT 26.175 2.225 26.385 2.265 ;
        RECT 26.43 0.505 26.64 0.545 ;
        RECT 26.43 0.545 27.405 0.55 ;
        RECT 26.43 0.55 27.43 0.755 ;
        RECT 26.43 0.755 26.64 0.795 ;
        RECT 26.43 2.455 26.64 2.495 ;
        RECT 26.43 2.705 26.64 2.745 ;
        RECT 26.94 1.975 27.15 2.015 ;
        RECT 26.94 2.225 27.15 2.265 ;
        RECT 26.94 2.705 27.15 2.95 ;
        RECT 26.94 2.95 27.43 3.185 ;
        RECT 27.17 0.755 27.43 0.83 ;
        RECT 27.17 3.185 27.43 3.23 ;
        RECT 27.45 1.495 27.66 1.535 ;
        RECT 27.45 1.745 27.66 2.745 ;
        RECT 27.96 1.975 28.17 2.015 ;
        RECT 27.96 2.015 29.445 2.225 ;
        RECT 27.96 2.225 28.17 2.265 ;
        RECT 29.235 1.975 29.445 2.015 ;
        RECT 29.235 2.225 29.445 2.265 ;
        RECT 29.72 2.935 29.98 3.3 ;
        RECT 30 1.015 30.21 1.055 ;
        RECT 30 1.265 30.21 2.745 ;
        RECT 30.51 1.015 30.72 1.055 ;
        RECT 30.51 1.055 34.035 1.265 ;
        RECT 30.51 1.265 30.72 1.785 ;
        RECT 30.74 0.55 31.485 0.755 ;
        RECT 30.74 0.755 31 0.83 ;
        RECT 30.74 2.865 31 3.23 ;
        RECT 30.765 0.545 31.485 0.55 ;
        RECT 30.765 1.975 30.975 2.015 ;
        RECT 30.765 2.015 31.74 2.225 ;
        RECT 30.765 2.225 30.975 2.265 ;
        RECT 31.25 2.95 31.51 3.23 ;
        RECT 31.275 0.505 31.485 0.545 ;
        RECT 31.275 0.755 31.485 0.795 ;
        RECT 31.275 2.495 33.015 2.705 ;
        RECT 31.275 2.705 31.485 2.95 ;
        RECT 31.53 1.975 31.74 2.015 ;
        RECT 31.53 2.225 31.74 2.265 ;
        RECT 31.76 2.935 32.02 3.3 ;
        RECT 31.785 2.455 31.995 2.495 ;
        RECT 31.785 2.705 31.995 2.745 ;
        RECT 32.805 2.455 33.015 2.495 ;
        RECT 32.805 2.705 33.015 2.745 ;
        RECT 33.315 1.265 33.525 2.975 ;
        RECT 33.315 2.975 34.06 3.185 ;
        RECT 33.8 0.55 34.06 0.83 ;
        RECT 33.8 2.95 34.06 2.975 ;
        RECT 33.8 3.185 34.06 3.23 ;
        RECT 33.825 0.545 34.035 0.55 ;
        RECT 33.825 0.83 34.035 1.055 ;
        RECT 33.825 2.455 34.035 2.495 ;
        RECT 33.825 2.495 36.075 2.705 ;
        RECT 33.825 2.705 34.035 2.745 ;
        RECT 34.08 1.495 34.29 2.265 ;
        RECT 35.865 1.535 36.84 1.745 ;
        RECT 35.865 1.745 36.075 2.495 ;
        RECT 36.35 2.305 36.61 3.23 ;
        RECT 36.63 1.495 36.84 1.535 ;
        RECT 36.63 1.745 36.84 1.785 ;
    LAYER Metal2 ;
        RECT 2.675 2.96 5.005 3.2 ;
        RECT 4.205 0.53 4.495 0.77 ;
        RECT 4.205 1.04 5.515 1.28 ;
        RECT 4.23 0.77 4.47 1.04 ;
        RECT 4.715 2 6.025 2.24 ;
        RECT 5.225 1.52 5.515 1.76 ;
        RECT 5.25 1.28 5.49 1.52 ;
        RECT 5.735 1.52 6.025 1.76 ;
        RECT 5.76 1.76 6 2 ;
        RECT 6.755 2.96 9.085 3.2 ;
        RECT 7.265 1.04 14.185 1.28 ;
        RECT 7.265 1.52 7.555 1.76 ;
        RECT 7.29 1.28 7.53 1.52 ;
        RECT 7.775 2 8.065 2.24 ;
        RECT 7.775 2.48 10.105 2.72 ;
        RECT 7.8 2.24 8.04 2.48 ;
        RECT 8.285 0.53 9.595 0.77 ;
        RECT 10.835 2.96 12.145 3.2 ;
        RECT 11.345 1.52 11.635 1.76 ;
        RECT 11.37 1.28 11.61 1.52 ;
        RECT 11.855 2 13.675 2.24 ;
        RECT 11.855 2.48 12.145 2.72 ;
        RECT 11.88 2.24 12.12 2.48 ;
        RECT 11.88 2.72 12.12 2.96 ;
        RECT 12.365 0.53 13.675 0.77 ;
        RECT 12.365 2.96 14.695 3.2 ;
        RECT 13.385 1.52 13.675 1.76 ;
        RECT 13.41 1.76 13.65 2 ;
        RECT 13.895 1.52 16.735 1.76 ;
        RECT 13.92 1.28 14.16 1.52 ;
        RECT 14.405 2 17.245 2.24 ;
        RECT 14.405 2.48 14.695 2.72 ;
        RECT 14.43 2.24 14.67 2.48 ;
        RECT 14.43 2.72 14.67 2.96 ;
        RECT 14.915 2.96 16.225 3.2 ;
        RECT 15.425 2.48 18.775 2.72 ;
        RECT 16.445 0.53 17.755 0.77 ;
        RECT 16.445 2.96 17.755 3.2 ;
        RECT 16.955 1.52 17.245 1.76 ;
        RECT 16.98 1.76 17.22 2 ;
        RECT 17.465 1.04 18.265 1.28 ;
        RECT 17.465 1.52 17.755 1.76 ;
        RECT 17.49 1.28 17.73 1.52 ;
        RECT 17.975 0.53 18.775 0.77 ;
        RECT 18 0.77 18.24 1.04 ;
        RECT 18.485 1.04 22.345 1.28 ;
        RECT 18.485 1.52 18.775 1.76 ;
        RECT 18.485 2 18.775 2.24 ;
        RECT 18.51 1.28 18.75 1.52 ;
        RECT 18.51 1.76 18.75 2 ;
        RECT 18.995 2.96 20.305 3.2 ;
        RECT 20.015 2.48 21.325 2.72 ;
        RECT 20.04 2.72 20.28 2.96 ;
        RECT 20.525 0.53 21.835 0.77 ;
        RECT 20.525 2.96 22.855 3.2 ;
        RECT 21.035 2 22.345 2.24 ;
        RECT 21.06 2.24 21.3 2.48 ;
        RECT 22.055 1.52 22.855 1.76 ;
        RECT 22.08 1.28 22.32 1.52 ;
        RECT 22.565 0.53 22.855 0.77 ;
        RECT 22.565 1.04 23.365 1.28 ;
        RECT 22.565 2 22.855 2.24 ;
        RECT 22.565 2.48 23.875 2.72 ;
        RECT 22.59 0.77 22.83 1.04 ;
        RECT 22.59 1.76 22.83 2 ;
        RECT 22.59 2.24 22.83 2.48 ;
        RECT 23.075 1.52 26.425 1.76 ;
        RECT 23.075 2.96 25.405 3.2 ;
        RECT 23.1 1.28 23.34 1.52 ;
        RECT 24.095 2.48 25.915 2.72 ;
        RECT 24.605 0.53 24.895 0.77 ;
        RECT 24.605 1.04 25.405 1.28 ;
        RECT 24.605 2 25.915 2.24 ;
        RECT 24.63 0.77 24.87 1.04 ;
        RECT 26.135 2 26.425 2.24 ;
        RECT 26.16 1.76 26.4 2 ;
        RECT 29.195 2 31.015 2.24 ;
        RECT 29.705 2.96 32.035 3.2 ;
        RECT 31.235 0.53 31.525 0.77 ;
        RECT 31.235 1.04 32.035 1.28 ;
        RECT 31.26 0.77 31.5 1.04 ;
        RECT 31.745 1.52 32.035 1.76 ;
        RECT 31.745 2 32.035 2.24 ;
        RECT 31.745 2.48 32.035 2.72 ;
        RECT 31.77 1.28 32.01 1.52 ;
        RECT 31.77 1.76 32.01 2 ;
        RECT 31.77 2.24 32.01 2.48 ;
        RECT 32.765 2.48 34.075 2.72 ;
    LAYER Via1 ;
        RECT 2.725 2.985 2.915 3.175 ;
        RECT 3.745 2.985 3.935 3.175 ;
        RECT 4.255 0.555 4.445 0.745 ;
        RECT 4.765 2.025 4.955 2.215 ;
        RECT 4.765 2.985 4.955 3.175 ;
        RECT 5.275 1.545 5.465 1.735 ;
        RECT 5.785 1.545 5.975 1.735 ;
        RECT 6.805 2.985 6.995 3.175 ;
        RECT 7.315 1.545 7.505 1.735 ;
        RECT 7.825 2.025 8.015 2.215 ;
        RECT 7.825 2.985 8.015 3.175 ;
        RECT 8.335 0.555 8.525 0.745 ;
        RECT 8.845 2.985 9.035 3.175 ;
        RECT 9.355 0.555 9.545 0.745 ;
        RECT 9.865 2.505 10.055 2.695 ;
        RECT 10.885 2.985 11.075 3.175 ;
        RECT 11.395 1.545 11.585 1.735 ;
        RECT 11.905 2.985 12.095 3.175 ;
        RECT 12.415 0.555 12.605 0.745 ;
        RECT 12.415 2.985 12.605 3.175 ;
        RECT 13.435 0.555 13.625 0.745 ;
        RECT 13.435 1.545 13.625 1.735 ;
        RECT 14.455 2.985 14.645 3.175 ;
        RECT 14.965 2.985 15.155 3.175 ;
        RECT 15.475 2.505 15.665 2.695 ;
        RECT 15.985 2.985 16.175 3.175 ;
        RECT 16.495 0.555 16.685 0.745 ;
        RECT 16.495 1.545 16.685 1.735 ;
        RECT 16.495 2.985 16.685 3.175 ;
        RECT 17.005 1.545 17.195 1.735 ;
        RECT 17.515 0.555 17.705 0.745 ;
        RECT 17.515 1.545 17.705 1.735 ;
        RECT 17.515 2.985 17.705 3.175 ;
        RECT 18.535 0.555 18.725 0.745 ;
        RECT 18.535 2.025 18.725 2.215 ;
        RECT 18.535 2.505 18.725 2.695 ;
        RECT 19.045 2.985 19.235 3.175 ;
        RECT 20.065 2.985 20.255 3.175 ;
        RECT 20.575 0.555 20.765 0.745 ;
        RECT 20.575 2.985 20.765 3.175 ;
        RECT 21.595 0.555 21.785 0.745 ;
        RECT 22.105 2.025 22.295 2.215 ;
        RECT 22.615 0.555 22.805 0.745 ;
        RECT 22.615 2.985 22.805 3.175 ;
        RECT 23.125 2.985 23.315 3.175 ;
        RECT 23.635 2.505 23.825 2.695 ;
        RECT 24.145 2.505 24.335 2.695 ;
        RECT 24.145 2.985 24.335 3.175 ;
        RECT 24.655 0.555 24.845 0.745 ;
        RECT 24.655 2.025 24.845 2.215 ;
        RECT 25.165 1.065 25.355 1.255 ;
        RECT 25.165 2.985 25.355 3.175 ;
        RECT 25.675 2.025 25.865 2.215 ;
        RECT 25.675 2.505 25.865 2.695 ;
        RECT 26.185 2.025 26.375 2.215 ;
        RECT 29.245 2.025 29.435 2.215 ;
        RECT 29.755 2.985 29.945 3.175 ;
        RECT 30.775 2.025 30.965 2.215 ;
        RECT 30.775 2.985 30.965 3.175 ;
        RECT 31.285 0.555 31.475 0.745 ;
        RECT 31.795 2.505 31.985 2.695 ;
        RECT 31.795 2.985 31.985 3.175 ;
        RECT 32.815 2.505 33.005 2.695 ;
        RECT 33.835 2.505 34.025 2.695 ;
        RECT 36.385 1.065 36.575 1.255 ;
        RECT 36.385 2.025 36.575 2.215 ;
  END
END ucf_rmux8_1

END LIBRARY
