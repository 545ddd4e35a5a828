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
        RECT 0.14 0.545 0.47 1.01 ;
        RECT 0.14 1.01 2.215 1.055 ;
        RECT 0.14 1.055 14.91 1.265 ;
        RECT 0.14 1.265 2.215 1.475 ;
        RECT 0.14 1.475 0.43 2.765 ;
        RECT 0.14 2.765 2.215 2.77 ;
        RECT 0.14 2.77 0.47 3.23 ;
        RECT 1.09 0.545 2.215 1.01 ;
        RECT 1.09 2.77 2.215 3.23 ;
        RECT 2.69 2.935 2.95 3.3 ;
        RECT 3.48 1.015 4 1.055 ;
        RECT 3.48 1.265 4 1.495 ;
        RECT 3.48 1.495 4.2 2.015 ;
        RECT 3.48 2.015 4.965 2.225 ;
        RECT 3.48 2.225 4.2 2.265 ;
        RECT 3.48 2.265 4 2.285 ;
        RECT 3.48 2.285 5.475 2.705 ;
        RECT 3.48 2.705 5.275 2.745 ;
        RECT 3.68 0.505 4.55 0.995 ;
        RECT 3.68 0.995 4 1.015 ;
        RECT 3.68 2.745 5.275 3.245 ;
        RECT 3.68 3.245 7.1 3.3 ;
        RECT 4.755 1.975 4.965 2.015 ;
        RECT 4.755 2.225 4.965 2.265 ;
        RECT 5.17 0.505 6.59 0.995 ;
        RECT 5.265 1.495 8.28 1.785 ;
        RECT 5.265 1.785 8.08 1.955 ;
        RECT 5.265 1.955 5.475 2.015 ;
        RECT 5.265 2.015 6.24 2.225 ;
        RECT 5.265 2.225 5.475 2.285 ;
        RECT 5.465 0.995 6.59 1.01 ;
        RECT 5.465 1.01 8.08 1.055 ;
        RECT 5.465 1.265 8.08 1.495 ;
        RECT 6.03 1.975 6.24 2.015 ;
        RECT 6.03 2.225 6.24 2.265 ;
        RECT 6.54 1.955 8.08 2.705 ;
        RECT 6.74 2.705 8.08 2.765 ;
        RECT 6.74 2.765 9.07 2.77 ;
        RECT 6.74 2.77 7.1 3.245 ;
        RECT 7.21 0.505 8.63 0.995 ;
        RECT 7.21 0.995 8.08 1.01 ;
        RECT 7.72 2.77 9.07 3.3 ;
        RECT 8.325 2.495 9.3 2.705 ;
        RECT 8.325 2.705 8.535 2.765 ;
        RECT 9.09 2.015 20.01 2.225 ;
        RECT 9.09 2.225 9.3 2.495 ;
        RECT 9.345 0.505 10.67 0.995 ;
        RECT 9.345 1.535 10.12 2.015 ;
        RECT 9.345 2.765 35.85 2.77 ;
        RECT 9.345 2.77 11.18 3.3 ;
        RECT 9.545 0.995 10.12 1.055 ;
        RECT 9.545 1.265 10.12 1.535 ;
        RECT 9.545 2.225 10.12 2.285 ;
        RECT 9.545 2.285 19.81 2.495 ;
        RECT 9.545 2.495 36.075 2.705 ;
        RECT 9.545 2.705 19.81 2.765 ;
        RECT 11.29 0.505 12.71 0.995 ;
        RECT 11.385 1.495 12.36 1.785 ;
        RECT 11.585 0.995 12.16 1.055 ;
        RECT 11.585 1.265 12.16 1.495 ;
        RECT 11.585 1.785 12.16 2.015 ;
        RECT 11.585 2.225 12.16 2.285 ;
        RECT 11.8 2.77 15.26 3.3 ;
        RECT 13.33 0.505 14.75 0.515 ;
        RECT 13.33 0.515 14.71 0.995 ;
        RECT 13.425 1.495 14.91 1.535 ;
        RECT 13.425 1.535 15.93 1.745 ;
        RECT 13.425 1.745 14.71 1.785 ;
        RECT 13.625 0.995 14.71 1.055 ;
        RECT 13.625 1.265 14.91 1.495 ;
        RECT 13.625 1.785 14.71 1.805 ;
        RECT 13.625 1.805 19.81 1.975 ;
        RECT 13.625 1.975 20.01 2.015 ;
        RECT 13.625 2.225 20.01 2.265 ;
        RECT 13.625 2.265 19.81 2.285 ;
        RECT 15.37 0.505 16.79 0.515 ;
        RECT 15.72 1.495 15.93 1.535 ;
        RECT 15.72 1.745 15.93 1.785 ;
        RECT 15.88 2.77 19.34 3.3 ;
        RECT 15.95 0.55 16.695 0.755 ;
        RECT 15.95 0.755 16.24 0.83 ;
        RECT 15.975 0.545 16.695 0.55 ;
        RECT 16.175 0.515 16.24 0.545 ;
        RECT 16.175 0.83 16.24 1.015 ;
        RECT 16.175 1.015 16.44 1.495 ;
        RECT 16.175 1.495 16.695 1.785 ;
        RECT 16.175 1.785 16.24 1.805 ;
        RECT 16.485 0.515 16.695 0.545 ;
        RECT 16.485 0.755 16.695 0.795 ;
        RECT 16.995 1.495 17.205 1.535 ;
        RECT 16.995 1.535 30.72 1.745 ;
        RECT 16.995 1.745 17.205 1.785 ;
        RECT 17.41 0.505 18.83 0.515 ;
        RECT 17.505 0.515 18.83 0.795 ;
        RECT 17.505 1.495 19.81 1.535 ;
        RECT 17.505 1.745 19.81 1.785 ;
        RECT 17.705 0.795 18.83 1.01 ;
        RECT 17.705 1.01 30.52 1.015 ;
        RECT 17.705 1.015 30.72 1.055 ;
        RECT 17.705 1.055 35.62 1.265 ;
        RECT 17.705 1.265 30.72 1.475 ;
        RECT 17.705 1.475 19.81 1.495 ;
        RECT 17.705 1.785 19.81 1.805 ;
        RECT 19.45 0.505 20.87 1.01 ;
        RECT 19.96 2.77 23.42 3.3 ;
        RECT 21.49 0.505 22.91 1.01 ;
        RECT 21.84 1.975 30.52 2.265 ;
        RECT 22.04 1.475 30.72 1.535 ;
        RECT 22.04 1.745 30.72 1.785 ;
        RECT 22.04 1.785 30.52 1.975 ;
        RECT 22.04 2.265 30.52 2.285 ;
        RECT 22.04 2.285 35.85 2.495 ;
        RECT 22.04 2.705 35.85 2.765 ;
        RECT 23.53 0.505 24.95 1.01 ;
        RECT 24.04 2.77 27.5 3.3 ;
        RECT 25.57 0.505 27.5 1.01 ;
        RECT 28.12 0.505 29.54 1.01 ;
        RECT 28.12 2.77 30.05 3.3 ;
        RECT 30.16 0.505 31.485 0.545 ;
        RECT 30.16 0.545 31.58 0.995 ;
        RECT 30.16 0.995 30.52 1.01 ;
        RECT 30.67 2.77 34.13 3.3 ;
        RECT 30.765 1.975 30.975 2.015 ;
        RECT 30.765 2.015 31.74 2.225 ;
        RECT 30.765 2.225 30.975 2.265 ;
        RECT 31.53 1.975 31.74 2.015 ;
        RECT 31.53 2.225 31.74 2.265 ;
        RECT 32.2 0.545 34.13 0.995 ;
        RECT 33.26 0.995 34.13 1.01 ;
        RECT 33.26 1.01 35.62 1.055 ;
        RECT 33.26 1.265 35.62 1.805 ;
        RECT 33.26 1.805 35.85 2.285 ;
        RECT 34.75 0.545 35.62 1.01 ;
        RECT 34.75 2.77 35.85 3.3 ;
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
