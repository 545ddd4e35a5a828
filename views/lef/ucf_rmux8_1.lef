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
        RECT 0.165 1.055 0.63 1.265 ;
        RECT 0.42 1.015 0.63 1.055 ;
        RECT 0.42 1.265 0.63 2.745 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.46 2.455 2.925 2.745 ;
        RECT 3.225 1.055 3.69 1.305 ;
        RECT 3.225 1.305 3.435 1.785 ;
        RECT 3.48 1.015 3.69 1.055 ;
      LAYER Metal2 ;
        RECT 2.675 2.48 3.475 2.72 ;
        RECT 3.185 1.52 3.475 1.76 ;
        RECT 3.185 2 3.475 2.24 ;
        RECT 3.21 1.76 3.45 2 ;
        RECT 3.21 2.24 3.45 2.48 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.795 1.535 7.26 1.745 ;
        RECT 7.05 1.495 7.26 1.535 ;
        RECT 7.05 1.745 7.26 1.785 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.58 1.015 8.79 1.055 ;
        RECT 8.58 1.055 9.045 1.265 ;
        RECT 8.58 1.265 8.79 1.305 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.21 1.495 15.42 1.535 ;
        RECT 15.21 1.535 15.675 1.745 ;
        RECT 15.21 1.745 15.42 1.785 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.74 1.015 16.95 1.055 ;
        RECT 16.74 1.055 17.205 1.265 ;
        RECT 16.74 1.265 16.95 1.305 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.84 1.015 22.05 1.055 ;
        RECT 21.84 1.055 22.305 1.265 ;
        RECT 21.84 1.265 22.05 1.305 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 23.37 1.495 23.58 1.535 ;
        RECT 23.37 1.535 23.835 1.745 ;
        RECT 23.37 1.745 23.58 2.265 ;
    END
  END A7
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.99 1.495 4.2 1.535 ;
        RECT 3.99 1.535 4.71 1.745 ;
        RECT 3.99 1.745 4.2 1.785 ;
        RECT 4.5 1.495 4.71 1.535 ;
        RECT 4.5 1.745 4.71 1.785 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.15 1.495 12.36 1.535 ;
        RECT 12.15 1.535 14.91 1.745 ;
        RECT 12.15 1.745 12.36 1.785 ;
        RECT 14.7 1.495 14.91 1.535 ;
        RECT 14.7 1.745 14.91 1.785 ;
    END
  END S1
  PIN S2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 30.51 1.975 30.72 2.015 ;
        RECT 30.51 2.015 32.25 2.225 ;
        RECT 30.51 2.225 30.72 2.265 ;
        RECT 32.04 1.975 32.25 2.015 ;
        RECT 32.04 2.225 32.25 2.265 ;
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
        RECT 4.73 2.95 4.99 3.56 ;
        RECT 7.28 2.95 7.54 3.56 ;
        RECT 11.36 2.95 11.62 3.56 ;
        RECT 15.44 2.95 15.7 3.56 ;
        RECT 19.52 2.95 19.78 3.56 ;
        RECT 22.07 2.95 22.33 3.56 ;
        RECT 26.15 2.95 26.41 3.56 ;
        RECT 30.23 2.95 30.49 3.56 ;
        RECT 32.78 2.95 33.04 3.56 ;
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
        RECT 0.14 0.22 0.4 0.83 ;
        RECT 2.18 0.22 2.44 0.83 ;
        RECT 4.73 0.22 4.99 0.83 ;
        RECT 6.77 0.22 7.03 0.83 ;
        RECT 8.81 0.22 9.07 0.83 ;
        RECT 10.85 0.22 11.11 0.83 ;
        RECT 12.89 0.22 13.15 0.83 ;
        RECT 14.93 0.22 15.19 0.83 ;
        RECT 16.97 0.22 17.23 0.83 ;
        RECT 19.52 0.22 19.78 0.83 ;
        RECT 21.56 0.22 21.82 0.83 ;
        RECT 23.6 0.22 23.86 0.83 ;
        RECT 25.64 0.22 25.9 0.83 ;
        RECT 27.68 0.22 27.94 0.83 ;
        RECT 30.23 0.22 30.49 0.83 ;
        RECT 32.27 0.22 32.53 0.83 ;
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
        RECT 36.35 2.25 36.61 3.23 ;
        RECT 36.375 1.15 36.585 2.25 ;
    END
  END X
  OBS
    LAYER Metal1 ;
        RECT 0.14 2.935 0.4 3.3 ;
        RECT 0.93 1.015 1.14 1.055 ;
        RECT 0.93 1.055 2.925 1.265 ;
        RECT 0.93 1.265 1.14 1.305 ;
        RECT 0.93 1.975 1.14 2.745 ;
        RECT 1.16 0.55 1.905 0.755 ;
        RECT 1.16 0.755 1.42 0.83 ;
        RECT 1.16 2.935 1.42 3.3 ;
        RECT 1.185 0.545 1.905 0.55 ;
        RECT 1.67 2.95 1.93 3.23 ;
        RECT 1.695 0.505 1.905 0.545 ;
        RECT 1.695 0.755 1.905 0.795 ;
        RECT 1.695 1.495 1.905 1.975 ;
        RECT 1.695 1.975 2.16 2.265 ;
        RECT 1.695 2.265 1.905 2.95 ;
        RECT 2.18 2.935 2.44 3.3 ;
        RECT 2.715 0.545 4.455 0.55 ;
        RECT 2.715 0.55 4.48 0.755 ;
        RECT 2.715 0.755 2.925 1.055 ;
        RECT 2.715 1.265 2.925 2.015 ;
        RECT 2.715 2.015 3.69 2.225 ;
        RECT 3.48 2.225 3.69 2.495 ;
        RECT 3.48 2.495 4.2 2.705 ;
        RECT 3.99 1.975 4.2 2.015 ;
        RECT 3.99 2.015 10.83 2.225 ;
        RECT 3.99 2.225 4.2 2.265 ;
        RECT 3.99 2.705 4.2 2.95 ;
        RECT 3.99 2.95 4.48 3.185 ;
        RECT 4.22 0.755 4.48 0.83 ;
        RECT 4.22 3.185 4.48 3.23 ;
        RECT 4.245 0.83 4.455 1.055 ;
        RECT 4.245 1.055 7.77 1.265 ;
        RECT 4.5 2.455 4.71 2.495 ;
        RECT 4.5 2.495 11.595 2.705 ;
        RECT 4.5 2.705 4.71 2.745 ;
        RECT 5.775 0.505 5.985 0.545 ;
        RECT 5.775 0.545 6.495 0.755 ;
        RECT 5.775 0.755 5.985 0.795 ;
        RECT 6.03 1.495 6.495 1.785 ;
        RECT 6.03 2.935 6.24 2.975 ;
        RECT 6.03 2.975 7.03 3.185 ;
        RECT 6.03 3.185 6.24 3.225 ;
        RECT 6.285 0.505 6.495 0.545 ;
        RECT 6.285 0.755 6.495 0.795 ;
        RECT 6.77 2.95 7.03 2.975 ;
        RECT 6.77 3.185 7.03 3.23 ;
        RECT 6.795 2.935 7.005 2.95 ;
        RECT 7.305 0.505 7.515 0.545 ;
        RECT 7.305 0.545 8.025 0.55 ;
        RECT 7.305 0.55 8.05 0.755 ;
        RECT 7.305 0.755 7.515 0.795 ;
        RECT 7.56 1.015 7.77 1.055 ;
        RECT 7.56 1.265 7.77 1.535 ;
        RECT 7.56 1.535 9.555 1.745 ;
        RECT 7.56 1.745 7.77 1.785 ;
        RECT 7.79 0.755 8.05 0.83 ;
        RECT 7.79 2.935 8.05 3.3 ;
        RECT 8.07 2.455 8.28 2.495 ;
        RECT 8.07 2.705 8.28 2.745 ;
        RECT 8.3 2.935 8.56 3.3 ;
        RECT 8.81 2.95 9.07 2.975 ;
        RECT 8.81 2.975 10.32 3.185 ;
        RECT 8.81 3.185 9.07 3.23 ;
        RECT 9.345 1.055 16.44 1.265 ;
        RECT 9.345 1.265 9.555 1.535 ;
        RECT 9.855 1.495 10.32 1.785 ;
        RECT 10.11 2.935 10.32 2.975 ;
        RECT 10.11 3.185 10.32 3.225 ;
        RECT 10.62 1.495 10.83 2.015 ;
        RECT 10.85 2.935 11.11 3.3 ;
        RECT 11.385 1.495 11.85 1.785 ;
        RECT 11.385 2.015 23.07 2.225 ;
        RECT 11.385 2.225 11.595 2.495 ;
        RECT 11.87 0.55 12.615 0.755 ;
        RECT 11.87 0.755 12.13 0.83 ;
        RECT 11.87 2.95 12.13 3.23 ;
        RECT 11.895 0.545 12.615 0.55 ;
        RECT 11.895 2.495 13.125 2.705 ;
        RECT 11.895 2.705 12.105 2.95 ;
        RECT 12.38 2.935 12.64 3.3 ;
        RECT 12.405 0.505 12.615 0.545 ;
        RECT 12.405 0.755 12.615 0.795 ;
        RECT 12.89 2.95 13.15 3.23 ;
        RECT 12.915 2.705 13.125 2.95 ;
        RECT 13.425 0.505 13.635 0.545 ;
        RECT 13.425 0.545 14.4 0.755 ;
        RECT 13.425 0.755 13.635 0.795 ;
        RECT 13.425 2.455 13.89 2.745 ;
        RECT 13.425 2.935 13.635 2.975 ;
        RECT 13.425 2.975 14.655 3.185 ;
        RECT 13.425 3.185 13.635 3.225 ;
        RECT 14.19 0.505 14.4 0.545 ;
        RECT 14.19 0.755 14.4 0.795 ;
        RECT 14.19 2.455 14.4 2.935 ;
        RECT 14.19 2.935 14.655 2.975 ;
        RECT 14.445 3.185 14.655 3.225 ;
        RECT 14.7 2.455 14.91 2.495 ;
        RECT 14.7 2.495 16.185 2.705 ;
        RECT 14.7 2.705 14.91 2.745 ;
        RECT 14.93 2.935 15.19 3.3 ;
        RECT 15.72 1.015 15.93 1.055 ;
        RECT 15.72 1.265 15.93 1.305 ;
        RECT 15.95 0.55 16.695 0.755 ;
        RECT 15.95 0.755 16.21 0.83 ;
        RECT 15.95 2.935 16.21 3.3 ;
        RECT 15.975 0.545 16.695 0.55 ;
        RECT 15.975 2.455 16.185 2.495 ;
        RECT 15.975 2.705 16.185 2.745 ;
        RECT 16.23 1.265 16.44 1.535 ;
        RECT 16.23 1.535 22.56 1.745 ;
        RECT 16.23 1.975 16.44 2.015 ;
        RECT 16.23 2.225 16.44 2.265 ;
        RECT 16.46 2.95 16.72 3.23 ;
        RECT 16.485 0.505 16.695 0.545 ;
        RECT 16.485 0.755 16.695 0.795 ;
        RECT 16.485 2.495 17.97 2.705 ;
        RECT 16.485 2.705 16.695 2.95 ;
        RECT 16.97 2.935 17.23 3.3 ;
        RECT 17.505 0.505 17.715 1.015 ;
        RECT 17.505 1.015 17.97 1.055 ;
        RECT 17.505 1.055 20.52 1.265 ;
        RECT 17.76 1.265 17.97 1.305 ;
        RECT 17.76 2.455 17.97 2.495 ;
        RECT 17.76 2.705 17.97 2.745 ;
        RECT 18.015 0.505 18.48 0.545 ;
        RECT 18.015 0.545 19.245 0.55 ;
        RECT 18.015 0.55 19.27 0.755 ;
        RECT 18.015 0.755 18.48 0.795 ;
        RECT 18.27 2.935 18.48 2.975 ;
        RECT 18.27 2.975 19.27 3.185 ;
        RECT 18.27 3.185 18.48 3.225 ;
        RECT 18.525 2.455 18.99 2.745 ;
        RECT 19.01 0.755 19.27 0.83 ;
        RECT 19.01 2.95 19.27 2.975 ;
        RECT 19.01 3.185 19.27 3.23 ;
        RECT 19.035 2.935 19.245 2.95 ;
        RECT 19.545 2.455 19.755 2.495 ;
        RECT 19.545 2.495 21.285 2.705 ;
        RECT 19.545 2.705 19.755 2.745 ;
        RECT 20.055 2.935 20.265 2.975 ;
        RECT 20.055 2.975 20.775 3.185 ;
        RECT 20.055 3.185 20.265 3.225 ;
        RECT 20.31 0.545 21.285 0.755 ;
        RECT 20.31 0.755 20.52 1.055 ;
        RECT 20.565 2.935 20.775 2.975 ;
        RECT 20.565 3.185 20.775 3.225 ;
        RECT 20.82 1.015 21.285 1.305 ;
        RECT 21.075 0.505 21.285 0.545 ;
        RECT 21.075 0.755 21.285 0.795 ;
        RECT 21.075 2.455 21.285 2.495 ;
        RECT 21.075 2.705 21.285 2.745 ;
        RECT 21.56 2.95 21.82 3.23 ;
        RECT 21.585 2.495 23.835 2.705 ;
        RECT 21.585 2.705 21.795 2.95 ;
        RECT 22.35 1.495 22.56 1.535 ;
        RECT 22.35 1.745 22.56 1.785 ;
        RECT 22.58 0.55 23.325 0.755 ;
        RECT 22.58 0.755 22.84 0.83 ;
        RECT 22.58 2.95 22.84 3.23 ;
        RECT 22.605 0.545 23.325 0.55 ;
        RECT 22.605 2.705 22.815 2.95 ;
        RECT 22.86 1.495 23.07 2.015 ;
        RECT 22.86 2.225 23.07 2.265 ;
        RECT 23.09 2.935 23.35 3.3 ;
        RECT 23.115 0.755 23.325 1.055 ;
        RECT 23.115 1.055 24.345 1.265 ;
        RECT 23.6 2.95 23.86 3.23 ;
        RECT 23.625 2.705 23.835 2.95 ;
        RECT 24.135 0.505 24.345 0.545 ;
        RECT 24.135 0.545 25.365 0.755 ;
        RECT 24.135 0.755 24.345 0.795 ;
        RECT 24.135 1.265 24.345 1.535 ;
        RECT 24.135 1.535 27.15 1.745 ;
        RECT 24.135 1.745 24.345 3.225 ;
        RECT 25.155 0.755 25.365 1.015 ;
        RECT 25.155 1.015 25.62 1.265 ;
        RECT 25.41 1.265 25.62 1.305 ;
        RECT 25.41 2.455 25.62 2.495 ;
        RECT 25.41 2.495 26.13 2.705 ;
        RECT 25.41 2.705 25.62 2.745 ;
        RECT 25.64 2.935 25.9 3.3 ;
        RECT 25.665 1.975 26.13 2.265 ;
        RECT 25.92 2.455 26.13 2.495 ;
        RECT 25.92 2.705 26.13 2.745 ;
        RECT 26.175 1.015 26.385 1.055 ;
        RECT 26.175 1.055 27.15 1.265 ;
        RECT 26.175 1.265 26.385 1.305 ;
        RECT 26.66 0.55 27.405 0.755 ;
        RECT 26.66 0.755 26.92 0.83 ;
        RECT 26.66 2.865 26.92 3.23 ;
        RECT 26.685 0.545 27.405 0.55 ;
        RECT 26.685 1.015 27.15 1.055 ;
        RECT 26.685 1.265 27.15 1.305 ;
        RECT 26.685 1.975 27.15 2.265 ;
        RECT 26.94 1.495 27.15 1.535 ;
        RECT 26.94 1.745 27.15 1.785 ;
        RECT 27.17 2.95 27.43 3.23 ;
        RECT 27.195 0.505 27.405 0.545 ;
        RECT 27.195 0.755 27.405 0.795 ;
        RECT 27.195 2.495 27.66 2.705 ;
        RECT 27.195 2.705 27.405 2.95 ;
        RECT 27.45 1.055 29.445 1.265 ;
        RECT 27.45 1.265 27.915 1.305 ;
        RECT 27.45 1.305 27.66 2.495 ;
        RECT 27.68 2.935 27.94 3.3 ;
        RECT 27.705 1.015 27.915 1.055 ;
        RECT 28.215 2.455 28.425 2.495 ;
        RECT 28.215 2.495 29.445 2.705 ;
        RECT 28.215 2.705 28.425 2.745 ;
        RECT 29.235 1.015 29.445 1.055 ;
        RECT 29.235 1.265 29.445 1.305 ;
        RECT 29.235 2.455 29.445 2.495 ;
        RECT 29.235 2.705 29.445 2.745 ;
        RECT 29.72 0.55 29.98 0.83 ;
        RECT 29.72 2.95 29.98 3.23 ;
        RECT 29.745 0.545 29.955 0.55 ;
        RECT 29.745 0.83 29.955 1.535 ;
        RECT 29.745 1.535 32.25 1.745 ;
        RECT 29.745 1.745 29.955 2.95 ;
        RECT 30.255 1.015 30.465 1.055 ;
        RECT 30.255 1.055 31.485 1.265 ;
        RECT 30.255 1.265 30.465 1.305 ;
        RECT 30.255 2.455 30.465 2.495 ;
        RECT 30.255 2.495 32.76 2.705 ;
        RECT 30.255 2.705 30.465 2.745 ;
        RECT 31.275 1.015 31.485 1.055 ;
        RECT 31.275 1.265 31.485 1.305 ;
        RECT 32.04 1.055 33.27 1.265 ;
        RECT 32.04 1.265 32.25 1.535 ;
        RECT 32.27 2.935 32.53 3.3 ;
        RECT 32.55 1.495 32.76 2.495 ;
        RECT 32.55 2.705 32.76 2.745 ;
        RECT 33.06 1.015 33.27 1.055 ;
        RECT 33.06 1.265 33.27 2.745 ;
        RECT 33.29 0.55 34.035 0.755 ;
        RECT 33.29 0.755 33.55 0.83 ;
        RECT 33.29 2.935 33.55 3.3 ;
        RECT 33.315 0.545 34.035 0.55 ;
        RECT 33.57 1.495 33.78 2.265 ;
        RECT 33.8 2.95 34.06 3.23 ;
        RECT 33.825 0.505 34.035 0.545 ;
        RECT 33.825 0.755 34.035 0.795 ;
        RECT 33.825 1.015 34.29 1.305 ;
        RECT 33.825 2.495 34.8 2.705 ;
        RECT 33.825 2.705 34.035 2.95 ;
        RECT 34.08 1.305 34.29 2.265 ;
        RECT 34.31 2.935 34.57 3.3 ;
        RECT 34.59 1.055 35.055 1.265 ;
        RECT 34.59 1.265 34.8 1.535 ;
        RECT 34.59 1.535 35.82 1.745 ;
        RECT 34.59 1.745 34.8 2.495 ;
        RECT 34.845 0.505 35.055 1.055 ;
        RECT 35.61 1.495 35.82 1.535 ;
        RECT 35.61 1.745 35.82 1.785 ;
    LAYER Metal2 ;
        RECT 0.125 2.96 2.455 3.2 ;
        RECT 1.655 0.53 1.945 0.77 ;
        RECT 1.655 1.04 1.945 1.28 ;
        RECT 1.655 1.52 1.945 1.76 ;
        RECT 1.68 0.77 1.92 1.04 ;
        RECT 1.68 1.28 1.92 1.52 ;
        RECT 5.735 0.53 6.025 0.77 ;
        RECT 5.735 1.04 6.025 1.28 ;
        RECT 5.735 1.52 6.025 1.76 ;
        RECT 5.735 2 6.025 2.24 ;
        RECT 5.735 2.48 13.675 2.72 ;
        RECT 5.76 0.77 6 1.04 ;
        RECT 5.76 1.28 6 1.52 ;
        RECT 5.76 1.76 6 2 ;
        RECT 5.76 2.24 6 2.48 ;
        RECT 6.245 0.53 7.555 0.77 ;
        RECT 6.245 1.04 8.065 1.28 ;
        RECT 6.245 1.52 6.535 1.76 ;
        RECT 6.27 1.28 6.51 1.52 ;
        RECT 6.755 2.96 8.065 3.2 ;
        RECT 7.775 1.52 10.105 1.76 ;
        RECT 7.8 1.28 8.04 1.52 ;
        RECT 8.285 2.96 8.575 3.2 ;
        RECT 8.31 2.72 8.55 2.96 ;
        RECT 10.835 2.96 12.145 3.2 ;
        RECT 11.345 1.04 16.225 1.28 ;
        RECT 11.345 1.52 11.635 1.76 ;
        RECT 11.37 1.28 11.61 1.52 ;
        RECT 12.365 0.53 13.675 0.77 ;
        RECT 12.365 2.96 13.675 3.2 ;
        RECT 14.405 2.48 15.205 2.72 ;
        RECT 14.405 2.96 14.695 3.2 ;
        RECT 14.43 2.72 14.67 2.96 ;
        RECT 14.915 2 19.285 2.24 ;
        RECT 14.915 2.96 17.245 3.2 ;
        RECT 14.94 2.24 15.18 2.48 ;
        RECT 15.935 1.52 17.755 1.76 ;
        RECT 15.935 2.48 18.775 2.72 ;
        RECT 15.96 1.28 16.2 1.52 ;
        RECT 16.445 0.53 17.755 0.77 ;
        RECT 17.465 1.04 18.265 1.28 ;
        RECT 17.49 1.28 17.73 1.52 ;
        RECT 17.975 0.53 18.265 0.77 ;
        RECT 18 0.77 18.24 1.04 ;
        RECT 18.995 2.48 19.795 2.72 ;
        RECT 18.995 2.96 20.305 3.2 ;
        RECT 19.02 2.24 19.26 2.48 ;
        RECT 20.525 2 25.915 2.24 ;
        RECT 20.525 2.48 20.815 2.72 ;
        RECT 20.525 2.96 20.815 3.2 ;
        RECT 20.55 2.24 20.79 2.48 ;
        RECT 20.55 2.72 20.79 2.96 ;
        RECT 21.035 0.53 24.385 0.77 ;
        RECT 21.035 1.04 21.325 1.28 ;
        RECT 21.035 1.52 22.855 1.76 ;
        RECT 21.035 2.48 28.465 2.72 ;
        RECT 21.06 1.28 21.3 1.52 ;
        RECT 22.565 1.04 26.425 1.28 ;
        RECT 22.59 1.28 22.83 1.52 ;
        RECT 23.075 2.96 24.385 3.2 ;
        RECT 25.625 2.96 27.955 3.2 ;
        RECT 26.645 1.04 26.935 1.28 ;
        RECT 26.645 1.52 26.935 1.76 ;
        RECT 26.645 2 26.935 2.24 ;
        RECT 26.67 1.28 26.91 1.52 ;
        RECT 26.67 1.76 26.91 2 ;
        RECT 27.155 0.53 27.445 0.77 ;
        RECT 27.155 1.04 27.955 1.28 ;
        RECT 27.18 0.77 27.42 1.04 ;
        RECT 29.195 1.04 30.505 1.28 ;
        RECT 29.195 2.48 30.505 2.72 ;
        RECT 31.235 1.04 34.075 1.28 ;
        RECT 32.255 2.96 34.585 3.2 ;
        RECT 33.785 0.53 35.095 0.77 ;
    LAYER Via1 ;
        RECT 0.175 2.985 0.365 3.175 ;
        RECT 1.195 2.985 1.385 3.175 ;
        RECT 1.705 0.555 1.895 0.745 ;
        RECT 1.705 1.545 1.895 1.735 ;
        RECT 2.215 2.985 2.405 3.175 ;
        RECT 2.725 2.505 2.915 2.695 ;
        RECT 3.235 1.545 3.425 1.735 ;
        RECT 5.785 0.555 5.975 0.745 ;
        RECT 6.295 0.555 6.485 0.745 ;
        RECT 6.295 1.545 6.485 1.735 ;
        RECT 6.805 2.985 6.995 3.175 ;
        RECT 7.315 0.555 7.505 0.745 ;
        RECT 7.825 2.985 8.015 3.175 ;
        RECT 8.335 2.985 8.525 3.175 ;
        RECT 9.865 1.545 10.055 1.735 ;
        RECT 10.885 2.985 11.075 3.175 ;
        RECT 11.395 1.545 11.585 1.735 ;
        RECT 11.905 2.985 12.095 3.175 ;
        RECT 12.415 0.555 12.605 0.745 ;
        RECT 12.415 2.985 12.605 3.175 ;
        RECT 13.435 0.555 13.625 0.745 ;
        RECT 13.435 2.505 13.625 2.695 ;
        RECT 13.435 2.985 13.625 3.175 ;
        RECT 14.455 2.985 14.645 3.175 ;
        RECT 14.965 2.985 15.155 3.175 ;
        RECT 15.985 2.505 16.175 2.695 ;
        RECT 15.985 2.985 16.175 3.175 ;
        RECT 16.495 0.555 16.685 0.745 ;
        RECT 17.005 2.985 17.195 3.175 ;
        RECT 17.515 0.555 17.705 0.745 ;
        RECT 18.025 0.555 18.215 0.745 ;
        RECT 18.535 2.505 18.725 2.695 ;
        RECT 19.045 2.985 19.235 3.175 ;
        RECT 19.555 2.505 19.745 2.695 ;
        RECT 20.065 2.985 20.255 3.175 ;
        RECT 20.575 2.985 20.765 3.175 ;
        RECT 21.085 0.555 21.275 0.745 ;
        RECT 21.085 1.065 21.275 1.255 ;
        RECT 21.085 2.505 21.275 2.695 ;
        RECT 23.125 2.985 23.315 3.175 ;
        RECT 24.145 0.555 24.335 0.745 ;
        RECT 24.145 2.985 24.335 3.175 ;
        RECT 25.675 2.025 25.865 2.215 ;
        RECT 25.675 2.985 25.865 3.175 ;
        RECT 26.185 1.065 26.375 1.255 ;
        RECT 26.695 1.065 26.885 1.255 ;
        RECT 26.695 2.025 26.885 2.215 ;
        RECT 26.695 2.985 26.885 3.175 ;
        RECT 27.205 0.555 27.395 0.745 ;
        RECT 27.715 1.065 27.905 1.255 ;
        RECT 27.715 2.985 27.905 3.175 ;
        RECT 28.225 2.505 28.415 2.695 ;
        RECT 29.245 1.065 29.435 1.255 ;
        RECT 29.245 2.505 29.435 2.695 ;
        RECT 30.265 1.065 30.455 1.255 ;
        RECT 30.265 2.505 30.455 2.695 ;
        RECT 31.285 1.065 31.475 1.255 ;
        RECT 32.305 2.985 32.495 3.175 ;
        RECT 33.325 2.985 33.515 3.175 ;
        RECT 33.835 0.555 34.025 0.745 ;
        RECT 33.835 1.065 34.025 1.255 ;
        RECT 34.345 2.985 34.535 3.175 ;
        RECT 34.855 0.555 35.045 0.745 ;
  END
END ucf_rmux8_1

END LIBRARY
