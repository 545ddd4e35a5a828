VERSION 5.7 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR "/" ;

MACRO ucf_lut4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ucf_lut4_1 0 0 ;
  SIZE 68.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN C0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.42 0.545 0.885 0.55 ;
        RECT 0.42 0.55 0.91 0.83 ;
        RECT 0.42 0.83 0.63 2.015 ;
        RECT 0.42 2.015 1.395 2.225 ;
        RECT 1.185 2.225 1.395 2.495 ;
        RECT 1.185 2.495 1.905 2.705 ;
        RECT 1.67 2.95 1.93 3.23 ;
        RECT 1.695 2.705 1.905 2.95 ;
    END
  END C0
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.42 2.975 0.91 3.185 ;
        RECT 0.65 2.95 0.91 2.975 ;
        RECT 0.65 3.185 0.91 3.23 ;
        RECT 0.675 2.455 0.885 2.95 ;
        RECT 1.695 1.455 1.905 2.265 ;
      LAYER Metal2 ;
        RECT 0.635 2.48 1.91 2.72 ;
        RECT 1.655 2 1.91 2.24 ;
        RECT 1.68 2.24 1.91 2.48 ;
    END
  END C1
  PIN C10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 48.36 2.015 48.825 2.225 ;
        RECT 48.59 2.95 48.85 3.23 ;
        RECT 48.615 1.535 50.61 1.745 ;
        RECT 48.615 1.745 48.825 2.015 ;
        RECT 48.615 2.225 48.825 2.95 ;
        RECT 49.61 0.55 50.61 0.755 ;
        RECT 49.61 0.755 49.87 0.83 ;
        RECT 49.635 0.545 50.61 0.55 ;
        RECT 50.4 0.755 50.61 1.535 ;
    END
  END C10
  PIN C11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 49.38 1.975 49.59 2.015 ;
        RECT 49.38 2.015 49.845 2.265 ;
        RECT 49.61 2.95 49.87 3.23 ;
        RECT 49.635 2.265 49.845 2.95 ;
    END
  END C11
  PIN C12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 65.93 2.95 66.19 3.23 ;
        RECT 65.955 2.495 66.675 2.705 ;
        RECT 65.955 2.705 66.165 2.95 ;
        RECT 66.465 2.015 67.44 2.225 ;
        RECT 66.465 2.225 66.675 2.495 ;
        RECT 66.95 0.55 67.44 0.83 ;
        RECT 66.975 0.545 67.44 0.55 ;
        RECT 67.23 0.83 67.44 2.015 ;
    END
  END C12
  PIN C13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 65.955 1.455 66.165 2.265 ;
        RECT 66.95 2.95 67.21 2.975 ;
        RECT 66.95 2.975 67.44 3.185 ;
        RECT 66.95 3.185 67.21 3.23 ;
        RECT 66.975 2.455 67.185 2.95 ;
      LAYER Metal2 ;
        RECT 65.95 2 66.205 2.24 ;
        RECT 65.95 2.24 66.18 2.48 ;
        RECT 65.95 2.48 67.225 2.72 ;
    END
  END C13
  PIN C14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 61.11 2.015 61.575 2.225 ;
        RECT 61.34 2.95 61.6 3.23 ;
        RECT 61.365 1.535 63.36 1.745 ;
        RECT 61.365 1.745 61.575 2.015 ;
        RECT 61.365 2.225 61.575 2.95 ;
        RECT 62.36 0.55 63.36 0.755 ;
        RECT 62.36 0.755 62.62 0.83 ;
        RECT 62.385 0.545 63.36 0.55 ;
        RECT 63.15 0.755 63.36 1.535 ;
    END
  END C14
  PIN C15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 62.13 1.975 62.34 2.015 ;
        RECT 62.13 2.015 62.595 2.265 ;
        RECT 62.36 2.95 62.62 3.23 ;
        RECT 62.385 2.265 62.595 2.95 ;
    END
  END C15
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.5 0.545 5.475 0.55 ;
        RECT 4.5 0.55 5.5 0.755 ;
        RECT 4.5 0.755 4.71 1.535 ;
        RECT 4.5 1.535 6.495 1.745 ;
        RECT 5.24 0.755 5.5 0.83 ;
        RECT 6.26 2.95 6.52 3.23 ;
        RECT 6.285 1.745 6.495 2.015 ;
        RECT 6.285 2.015 6.75 2.225 ;
        RECT 6.285 2.225 6.495 2.95 ;
    END
  END C2
  PIN C3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.24 2.95 5.5 3.23 ;
        RECT 5.265 2.015 5.73 2.265 ;
        RECT 5.265 2.265 5.475 2.95 ;
        RECT 5.52 1.975 5.73 2.015 ;
    END
  END C3
  PIN C4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.17 0.545 13.635 0.55 ;
        RECT 13.17 0.55 13.66 0.83 ;
        RECT 13.17 0.83 13.38 2.015 ;
        RECT 13.17 2.015 14.145 2.225 ;
        RECT 13.935 2.225 14.145 2.495 ;
        RECT 13.935 2.495 14.655 2.705 ;
        RECT 14.42 2.95 14.68 3.23 ;
        RECT 14.445 2.705 14.655 2.95 ;
    END
  END C4
  PIN C5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.17 2.975 13.66 3.185 ;
        RECT 13.4 2.95 13.66 2.975 ;
        RECT 13.4 3.185 13.66 3.23 ;
        RECT 13.425 2.455 13.635 2.95 ;
        RECT 14.445 1.455 14.655 2.265 ;
      LAYER Metal2 ;
        RECT 13.385 2.48 14.66 2.72 ;
        RECT 14.405 2 14.66 2.24 ;
        RECT 14.43 2.24 14.66 2.48 ;
    END
  END C5
  PIN C6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.25 0.545 18.225 0.55 ;
        RECT 17.25 0.55 18.25 0.755 ;
        RECT 17.25 0.755 17.46 1.535 ;
        RECT 17.25 1.535 19.245 1.745 ;
        RECT 17.99 0.755 18.25 0.83 ;
        RECT 19.01 2.95 19.27 3.23 ;
        RECT 19.035 1.745 19.245 2.015 ;
        RECT 19.035 2.015 19.5 2.225 ;
        RECT 19.035 2.225 19.245 2.95 ;
    END
  END C6
  PIN C7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.99 2.95 18.25 3.23 ;
        RECT 18.015 2.015 18.48 2.265 ;
        RECT 18.015 2.265 18.225 2.95 ;
        RECT 18.27 1.975 18.48 2.015 ;
    END
  END C7
  PIN C8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 53.18 2.95 53.44 3.23 ;
        RECT 53.205 2.495 53.925 2.705 ;
        RECT 53.205 2.705 53.415 2.95 ;
        RECT 53.715 2.015 54.69 2.225 ;
        RECT 53.715 2.225 53.925 2.495 ;
        RECT 54.2 0.55 54.69 0.83 ;
        RECT 54.225 0.545 54.69 0.55 ;
        RECT 54.48 0.83 54.69 2.015 ;
    END
  END C8
  PIN C9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 53.205 1.455 53.415 2.265 ;
        RECT 54.2 2.95 54.46 2.975 ;
        RECT 54.2 2.975 54.69 3.185 ;
        RECT 54.2 3.185 54.46 3.23 ;
        RECT 54.225 2.455 54.435 2.95 ;
      LAYER Metal2 ;
        RECT 53.2 2 53.455 2.24 ;
        RECT 53.2 2.24 53.43 2.48 ;
        RECT 53.2 2.48 54.475 2.72 ;
    END
  END C9
  PIN I0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 60.545 1.015 60.865 1.055 ;
        RECT 60.545 1.055 61.375 1.265 ;
        RECT 60.545 1.265 60.865 1.305 ;
        RECT 60.6 1.305 60.81 2.265 ;
        RECT 61.055 1.015 61.375 1.055 ;
        RECT 61.055 1.265 61.375 1.305 ;
      LAYER Metal2 ;
        RECT 59.545 1.04 62.375 1.28 ;
    END
  END I0
  PIN I1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 56.775 1.535 57.295 1.745 ;
        RECT 56.975 1.495 57.295 1.535 ;
        RECT 56.975 1.745 57.295 1.785 ;
        RECT 57.03 1.785 57.24 2.265 ;
      LAYER Metal2 ;
        RECT 55.775 1.52 58.295 1.76 ;
    END
  END I1
  PIN I2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 36.63 2.455 37.095 2.705 ;
        RECT 36.63 2.705 36.84 2.745 ;
        RECT 36.885 2.015 37.86 2.225 ;
        RECT 36.885 2.225 37.35 2.265 ;
        RECT 36.885 2.265 37.095 2.455 ;
        RECT 37.14 1.975 37.35 2.015 ;
        RECT 37.65 1.975 37.86 2.015 ;
        RECT 37.65 2.225 37.86 2.265 ;
    END
  END I2
  PIN I3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 33.06 1.015 33.27 1.055 ;
        RECT 33.06 1.055 34.29 1.265 ;
        RECT 33.06 1.265 33.27 1.305 ;
        RECT 33.57 1.265 33.78 2.495 ;
        RECT 33.57 2.495 34.29 2.705 ;
        RECT 33.57 2.705 33.78 2.745 ;
        RECT 34.08 1.015 34.29 1.055 ;
        RECT 34.08 1.265 34.29 1.305 ;
        RECT 34.08 2.455 34.29 2.495 ;
        RECT 34.08 2.705 34.29 2.745 ;
    END
  END I3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 68.16 4 ;
        RECT 3.71 2.95 3.97 3.56 ;
        RECT 8.3 2.95 8.56 3.56 ;
        RECT 12.38 2.73 12.64 3.56 ;
        RECT 16.46 2.95 16.72 3.56 ;
        RECT 21.05 2.95 21.31 3.56 ;
        RECT 25.13 2.73 25.39 3.56 ;
        RECT 29.72 2.95 29.98 3.56 ;
        RECT 35.33 2.95 35.59 3.56 ;
        RECT 40.94 2.25 41.2 3.56 ;
        RECT 42.47 2.73 42.73 3.56 ;
        RECT 46.55 2.95 46.81 3.56 ;
        RECT 51.14 2.95 51.4 3.56 ;
        RECT 55.22 2.73 55.48 3.56 ;
        RECT 59.3 2.95 59.56 3.56 ;
        RECT 63.89 2.95 64.15 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 68.16 0.22 ;
        RECT 3.71 0.22 3.97 0.83 ;
        RECT 8.3 0.22 8.56 0.83 ;
        RECT 12.38 0.22 12.64 0.83 ;
        RECT 16.46 0.22 16.72 0.83 ;
        RECT 21.05 0.22 21.31 0.83 ;
        RECT 25.13 0.22 25.39 0.83 ;
        RECT 29.72 0.22 29.98 0.83 ;
        RECT 35.33 0.22 35.59 0.83 ;
        RECT 40.94 0.22 41.2 1.15 ;
        RECT 42.47 0.22 42.73 0.83 ;
        RECT 46.55 0.22 46.81 0.83 ;
        RECT 51.14 0.22 51.4 0.83 ;
        RECT 55.22 0.22 55.48 0.83 ;
        RECT 59.3 0.22 59.56 0.83 ;
        RECT 63.89 0.22 64.15 0.83 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 40.2 0.545 40.665 0.55 ;
        RECT 40.2 0.55 40.69 0.755 ;
        RECT 40.43 0.755 40.69 1.15 ;
        RECT 40.43 2.25 40.69 3.23 ;
        RECT 40.455 1.15 40.665 2.25 ;
    END
  END X
  OBS
    LAYER Metal1 ;
        RECT 0.93 1.055 1.395 1.265 ;
        RECT 0.93 1.265 1.14 1.785 ;
        RECT 1.16 0.55 1.42 0.83 ;
        RECT 1.16 2.935 1.42 3.3 ;
        RECT 1.185 0.545 1.395 0.55 ;
        RECT 1.185 0.83 1.395 1.055 ;
        RECT 1.67 0.55 1.93 0.83 ;
        RECT 1.695 0.545 1.905 0.55 ;
        RECT 1.695 0.83 1.905 1.455 ;
        RECT 2.205 1.535 4.2 1.785 ;
        RECT 2.205 1.785 2.415 3.225 ;
        RECT 2.405 1.015 4.2 1.305 ;
        RECT 2.43 0.545 3.53 1.01 ;
        RECT 2.43 1.01 4 1.015 ;
        RECT 2.43 1.305 4.2 1.535 ;
        RECT 2.43 1.785 4.2 2.015 ;
        RECT 2.43 2.015 4.965 2.225 ;
        RECT 2.43 2.225 4 2.77 ;
        RECT 2.43 2.77 3.53 3.23 ;
        RECT 4.245 2.935 4.455 2.975 ;
        RECT 4.245 2.975 4.965 3.185 ;
        RECT 4.245 3.185 4.455 3.225 ;
        RECT 4.755 2.225 4.965 2.745 ;
        RECT 4.755 2.935 4.965 2.975 ;
        RECT 4.755 3.185 4.965 3.225 ;
        RECT 5.01 1.015 5.22 1.055 ;
        RECT 5.01 1.055 5.985 1.265 ;
        RECT 5.01 1.265 5.22 1.305 ;
        RECT 5.75 0.55 6.01 0.83 ;
        RECT 5.75 2.95 6.01 3.23 ;
        RECT 5.775 0.545 5.985 0.55 ;
        RECT 5.775 0.83 5.985 1.055 ;
        RECT 5.775 2.455 5.985 2.95 ;
        RECT 6.26 0.55 8.12 0.755 ;
        RECT 6.26 0.755 6.52 0.83 ;
        RECT 6.285 0.545 8.12 0.55 ;
        RECT 6.485 1.015 6.805 1.055 ;
        RECT 6.485 1.055 12.13 1.265 ;
        RECT 6.485 1.265 6.805 1.305 ;
        RECT 6.795 2.455 7.005 2.495 ;
        RECT 6.795 2.495 12.13 2.705 ;
        RECT 6.795 2.705 7.005 2.745 ;
        RECT 6.795 2.935 7.005 2.975 ;
        RECT 6.795 2.975 8.12 3.185 ;
        RECT 6.795 3.185 7.005 3.225 ;
        RECT 6.995 1.015 12.13 1.055 ;
        RECT 6.995 1.265 12.13 1.305 ;
        RECT 7.05 0.505 8.12 0.545 ;
        RECT 7.05 0.755 8.12 0.795 ;
        RECT 7.05 1.305 12.13 2.265 ;
        RECT 7.25 0.795 8.12 1.01 ;
        RECT 7.25 1.01 12.13 1.015 ;
        RECT 7.25 2.265 12.13 2.495 ;
        RECT 7.25 2.705 12.13 2.77 ;
        RECT 7.25 2.77 8.12 2.975 ;
        RECT 7.25 3.185 8.12 3.3 ;
        RECT 8.74 0.505 12.13 1.01 ;
        RECT 8.74 2.77 12.13 3.3 ;
        RECT 13.68 1.055 14.145 1.265 ;
        RECT 13.68 1.265 13.89 1.785 ;
        RECT 13.91 0.55 14.17 0.83 ;
        RECT 13.91 2.935 14.17 3.3 ;
        RECT 13.935 0.545 14.145 0.55 ;
        RECT 13.935 0.83 14.145 1.055 ;
        RECT 14.42 0.55 14.68 0.83 ;
        RECT 14.445 0.545 14.655 0.55 ;
        RECT 14.445 0.83 14.655 1.455 ;
        RECT 14.955 1.535 16.95 1.785 ;
        RECT 14.955 1.785 15.165 3.225 ;
        RECT 15.155 1.015 16.95 1.305 ;
        RECT 15.18 0.545 16.28 1.01 ;
        RECT 15.18 1.01 16.75 1.015 ;
        RECT 15.18 1.305 16.95 1.535 ;
        RECT 15.18 1.785 16.95 2.015 ;
        RECT 15.18 2.015 17.715 2.225 ;
        RECT 15.18 2.225 16.75 2.77 ;
        RECT 15.18 2.77 16.28 3.23 ;
        RECT 16.995 2.935 17.205 2.975 ;
        RECT 16.995 2.975 17.715 3.185 ;
        RECT 16.995 3.185 17.205 3.225 ;
        RECT 17.505 2.225 17.715 2.745 ;
        RECT 17.505 2.935 17.715 2.975 ;
        RECT 17.505 3.185 17.715 3.225 ;
        RECT 17.76 1.015 17.97 1.055 ;
        RECT 17.76 1.055 18.735 1.265 ;
        RECT 17.76 1.265 17.97 1.305 ;
        RECT 18.5 0.55 18.76 0.83 ;
        RECT 18.5 2.95 18.76 3.23 ;
        RECT 18.525 0.545 18.735 0.55 ;
        RECT 18.525 0.83 18.735 1.055 ;
        RECT 18.525 2.455 18.735 2.95 ;
        RECT 19.01 0.55 20.87 0.755 ;
        RECT 19.01 0.755 19.27 0.83 ;
        RECT 19.035 0.545 20.87 0.55 ;
        RECT 19.235 1.015 19.555 1.055 ;
        RECT 19.235 1.055 32.56 1.265 ;
        RECT 19.235 1.265 19.555 1.305 ;
        RECT 19.545 2.455 19.755 2.495 ;
        RECT 19.545 2.495 32.56 2.55 ;
        RECT 19.545 2.55 24.95 2.705 ;
        RECT 19.545 2.705 19.755 2.745 ;
        RECT 19.545 2.935 19.755 2.975 ;
        RECT 19.545 2.975 20.87 3.185 ;
        RECT 19.545 3.185 19.755 3.225 ;
        RECT 19.745 1.015 32.56 1.055 ;
        RECT 19.745 1.265 32.56 1.305 ;
        RECT 19.8 0.505 20.87 0.545 ;
        RECT 19.8 0.755 20.87 0.795 ;
        RECT 19.8 1.305 32.56 1.535 ;
        RECT 19.8 1.535 33.27 1.745 ;
        RECT 19.8 1.745 32.56 1.975 ;
        RECT 19.8 1.975 32.76 2.265 ;
        RECT 20 0.465 20.87 0.505 ;
        RECT 20 0.795 20.87 1.01 ;
        RECT 20 1.01 32.56 1.015 ;
        RECT 20 2.265 32.56 2.495 ;
        RECT 20 2.705 24.95 2.77 ;
        RECT 20 2.77 20.87 2.975 ;
        RECT 20 3.185 20.87 3.3 ;
        RECT 21.49 0.465 24.95 1.01 ;
        RECT 21.49 2.77 24.95 3.3 ;
        RECT 25.57 0.465 29.54 1.01 ;
        RECT 25.57 2.55 32.56 2.77 ;
        RECT 25.57 2.77 29.54 3.3 ;
        RECT 30.16 0.465 33.015 0.515 ;
        RECT 30.16 0.515 32.56 1.01 ;
        RECT 30.16 2.77 32.56 3.245 ;
        RECT 30.16 3.245 33.015 3.3 ;
        RECT 32.78 0.55 34.545 0.755 ;
        RECT 32.78 0.755 33.04 0.83 ;
        RECT 32.78 2.95 33.04 3.23 ;
        RECT 32.805 0.515 33.015 0.545 ;
        RECT 32.805 0.545 34.545 0.55 ;
        RECT 32.805 2.495 33.27 2.705 ;
        RECT 32.805 2.705 33.015 2.95 ;
        RECT 33.06 1.745 33.27 2.495 ;
        RECT 33.825 2.935 34.035 2.975 ;
        RECT 33.825 2.975 34.545 3.185 ;
        RECT 33.825 3.185 34.035 3.225 ;
        RECT 34.335 0.465 35.15 0.515 ;
        RECT 34.335 0.515 34.545 0.545 ;
        RECT 34.335 0.755 34.545 0.795 ;
        RECT 34.335 2.935 34.545 2.975 ;
        RECT 34.335 3.185 34.545 3.225 ;
        RECT 34.335 3.245 35.15 3.3 ;
        RECT 34.59 1.495 36.33 1.745 ;
        RECT 34.59 1.745 36.13 1.785 ;
        RECT 34.79 0.515 35.15 1.01 ;
        RECT 34.79 1.01 39.7 1.475 ;
        RECT 34.79 1.475 36.33 1.495 ;
        RECT 34.79 1.785 36.13 1.975 ;
        RECT 34.79 1.975 36.33 2.77 ;
        RECT 34.79 2.77 35.15 3.245 ;
        RECT 35.77 0.465 39.7 1.01 ;
        RECT 35.77 2.77 36.33 2.975 ;
        RECT 35.77 2.975 37.095 3.185 ;
        RECT 35.77 3.185 36.13 3.245 ;
        RECT 35.77 3.245 39.7 3.3 ;
        RECT 36.63 1.495 36.84 1.535 ;
        RECT 36.63 1.535 37.86 1.745 ;
        RECT 36.63 1.745 36.84 1.785 ;
        RECT 36.885 2.935 37.095 2.975 ;
        RECT 36.885 3.185 37.095 3.225 ;
        RECT 37.37 2.95 37.63 3.23 ;
        RECT 37.395 2.495 40.155 2.705 ;
        RECT 37.395 2.705 37.605 2.95 ;
        RECT 37.65 1.495 37.86 1.535 ;
        RECT 37.65 1.745 37.86 1.785 ;
        RECT 37.88 2.935 38.14 3.245 ;
        RECT 38.16 1.475 39.7 2.015 ;
        RECT 38.16 2.015 40.155 2.225 ;
        RECT 38.16 2.225 39.7 2.265 ;
        RECT 38.36 2.265 39.7 2.495 ;
        RECT 38.36 2.705 39.7 2.935 ;
        RECT 38.36 2.935 40.155 3.225 ;
        RECT 38.36 3.225 39.7 3.245 ;
        RECT 39.945 1.975 40.155 2.015 ;
        RECT 39.945 2.225 40.155 2.265 ;
        RECT 39.945 2.455 40.155 2.495 ;
        RECT 39.945 2.705 40.155 2.745 ;
        RECT 41.475 0.505 42.29 1.01 ;
        RECT 41.475 1.01 47.86 1.015 ;
        RECT 41.475 1.015 48.115 1.055 ;
        RECT 41.475 1.055 48.625 1.265 ;
        RECT 41.475 1.265 48.115 1.305 ;
        RECT 41.475 1.305 48.06 2.265 ;
        RECT 41.475 2.265 47.86 2.495 ;
        RECT 41.475 2.495 48.315 2.55 ;
        RECT 41.475 2.55 42.29 3.3 ;
        RECT 42.91 0.505 46.37 1.01 ;
        RECT 42.91 2.55 48.315 2.705 ;
        RECT 42.91 2.705 47.86 2.77 ;
        RECT 42.91 2.77 46.37 3.3 ;
        RECT 46.99 0.505 48.06 0.545 ;
        RECT 46.99 0.545 48.825 0.55 ;
        RECT 46.99 0.55 48.85 0.755 ;
        RECT 46.99 0.755 48.06 0.795 ;
        RECT 46.99 0.795 47.86 1.01 ;
        RECT 46.99 2.77 47.86 2.975 ;
        RECT 46.99 2.975 48.315 3.185 ;
        RECT 46.99 3.185 47.86 3.3 ;
        RECT 48.105 2.455 48.315 2.495 ;
        RECT 48.105 2.705 48.315 2.745 ;
        RECT 48.105 2.935 48.315 2.975 ;
        RECT 48.105 3.185 48.315 3.225 ;
        RECT 48.305 1.015 48.625 1.055 ;
        RECT 48.305 1.265 48.625 1.305 ;
        RECT 48.59 0.755 48.85 0.83 ;
        RECT 49.1 0.55 49.36 0.83 ;
        RECT 49.1 2.95 49.36 3.23 ;
        RECT 49.125 0.545 49.335 0.55 ;
        RECT 49.125 0.83 49.335 1.055 ;
        RECT 49.125 1.055 50.1 1.265 ;
        RECT 49.125 2.455 49.335 2.95 ;
        RECT 49.89 1.015 50.1 1.055 ;
        RECT 49.89 1.265 50.1 1.305 ;
        RECT 50.145 2.015 52.68 2.225 ;
        RECT 50.145 2.225 50.355 2.745 ;
        RECT 50.145 2.935 50.355 2.975 ;
        RECT 50.145 2.975 50.865 3.185 ;
        RECT 50.145 3.185 50.355 3.225 ;
        RECT 50.655 2.935 50.865 2.975 ;
        RECT 50.655 3.185 50.865 3.225 ;
        RECT 50.91 1.015 52.705 1.305 ;
        RECT 50.91 1.305 52.68 1.535 ;
        RECT 50.91 1.535 52.905 1.785 ;
        RECT 50.91 1.785 52.68 2.015 ;
        RECT 51.11 1.01 52.68 1.015 ;
        RECT 51.11 2.225 52.68 2.77 ;
        RECT 51.58 0.545 52.68 1.01 ;
        RECT 51.58 2.77 52.68 3.23 ;
        RECT 52.695 1.785 52.905 3.225 ;
        RECT 53.18 0.55 53.44 0.83 ;
        RECT 53.205 0.545 53.415 0.55 ;
        RECT 53.205 0.83 53.415 1.455 ;
        RECT 53.69 0.55 53.95 0.83 ;
        RECT 53.69 2.935 53.95 3.3 ;
        RECT 53.715 0.545 53.925 0.55 ;
        RECT 53.715 0.83 53.925 1.055 ;
        RECT 53.715 1.055 54.18 1.265 ;
        RECT 53.97 1.265 54.18 1.785 ;
        RECT 55.73 0.505 56.275 1.055 ;
        RECT 55.73 1.055 56.985 1.265 ;
        RECT 55.73 1.265 56.475 2.265 ;
        RECT 55.73 2.265 56.275 3.23 ;
        RECT 56.52 2.455 56.73 2.495 ;
        RECT 56.52 2.495 60.045 2.705 ;
        RECT 56.52 2.705 56.73 2.745 ;
        RECT 56.75 0.545 59.12 0.995 ;
        RECT 56.75 2.765 60.61 2.77 ;
        RECT 56.75 2.77 59.12 3.3 ;
        RECT 56.775 0.995 56.985 1.055 ;
        RECT 57.285 0.995 57.495 1.055 ;
        RECT 57.285 1.055 60.045 1.265 ;
        RECT 57.285 2.705 57.495 2.765 ;
        RECT 57.795 0.995 59.12 1.01 ;
        RECT 57.795 1.01 60.045 1.055 ;
        RECT 57.795 1.265 60.045 1.495 ;
        RECT 57.795 1.495 60.355 1.785 ;
        RECT 57.795 1.785 60.045 2.495 ;
        RECT 57.795 2.705 60.045 2.765 ;
        RECT 59.74 0.545 60.045 0.55 ;
        RECT 59.74 0.55 60.07 0.83 ;
        RECT 59.74 0.83 60.045 1.01 ;
        RECT 59.74 2.77 60.61 2.975 ;
        RECT 59.74 2.975 61.065 3.185 ;
        RECT 59.74 3.185 60.61 3.3 ;
        RECT 60.345 2.455 60.555 2.495 ;
        RECT 60.345 2.495 61.065 2.705 ;
        RECT 60.345 2.705 60.555 2.745 ;
        RECT 60.6 0.505 60.81 0.545 ;
        RECT 60.6 0.545 61.575 0.55 ;
        RECT 60.6 0.55 61.6 0.755 ;
        RECT 60.6 0.755 60.81 0.795 ;
        RECT 60.855 2.455 61.065 2.495 ;
        RECT 60.855 2.705 61.065 2.745 ;
        RECT 60.855 2.935 61.065 2.975 ;
        RECT 60.855 3.185 61.065 3.225 ;
        RECT 61.34 0.755 61.6 0.83 ;
        RECT 61.85 0.55 62.11 0.83 ;
        RECT 61.85 2.95 62.11 3.23 ;
        RECT 61.875 0.545 62.085 0.55 ;
        RECT 61.875 0.83 62.085 1.055 ;
        RECT 61.875 1.055 62.85 1.265 ;
        RECT 61.875 2.455 62.085 2.95 ;
        RECT 62.64 1.015 62.85 1.055 ;
        RECT 62.64 1.265 62.85 1.305 ;
        RECT 62.895 2.015 65.43 2.225 ;
        RECT 62.895 2.225 63.105 2.745 ;
        RECT 62.895 2.935 63.105 2.975 ;
        RECT 62.895 2.975 63.615 3.185 ;
        RECT 62.895 3.185 63.105 3.225 ;
        RECT 63.405 2.935 63.615 2.975 ;
        RECT 63.405 3.185 63.615 3.225 ;
        RECT 63.66 1.015 65.455 1.305 ;
        RECT 63.66 1.305 65.43 1.535 ;
        RECT 63.66 1.535 65.655 1.785 ;
        RECT 63.66 1.785 65.43 2.015 ;
        RECT 63.86 1.01 65.43 1.015 ;
        RECT 63.86 2.225 65.43 2.77 ;
        RECT 64.33 0.545 65.43 1.01 ;
        RECT 64.33 2.77 65.43 3.23 ;
        RECT 65.445 1.785 65.655 3.225 ;
        RECT 65.93 0.55 66.19 0.83 ;
        RECT 65.955 0.545 66.165 0.55 ;
        RECT 65.955 0.83 66.165 1.455 ;
        RECT 66.44 0.55 66.7 0.83 ;
        RECT 66.44 2.935 66.7 3.3 ;
        RECT 66.465 0.545 66.675 0.55 ;
        RECT 66.465 0.83 66.675 1.055 ;
        RECT 66.465 1.055 66.93 1.265 ;
        RECT 66.72 1.265 66.93 1.785 ;
    LAYER Metal2 ;
        RECT 1.145 2.96 4.495 3.2 ;
        RECT 1.91 2 1.945 2.24 ;
        RECT 1.91 2.24 1.92 2.48 ;
        RECT 1.91 2.48 1.945 2.72 ;
        RECT 2.42 1.04 59.545 1.28 ;
        RECT 4.715 2.48 7.045 2.72 ;
        RECT 4.715 2.96 7.045 3.2 ;
        RECT 7.265 2 11.635 2.24 ;
        RECT 7.265 2.48 7.555 2.72 ;
        RECT 7.265 2.96 8.065 3.2 ;
        RECT 7.29 2.24 7.53 2.48 ;
        RECT 7.52 1.52 55.775 1.76 ;
        RECT 7.775 2.48 9.595 2.72 ;
        RECT 7.8 2.72 8.04 2.96 ;
        RECT 9.305 2.96 11.125 3.2 ;
        RECT 9.33 2.72 9.57 2.96 ;
        RECT 11.855 0.53 27.955 0.77 ;
        RECT 13.895 2.96 17.245 3.2 ;
        RECT 14.66 2 14.695 2.24 ;
        RECT 14.66 2.24 14.67 2.48 ;
        RECT 14.66 2.48 14.695 2.72 ;
        RECT 17.465 2.48 19.795 2.72 ;
        RECT 17.465 2.96 19.795 3.2 ;
        RECT 20.015 2 24.385 2.24 ;
        RECT 20.015 2.48 20.305 2.72 ;
        RECT 20.015 2.96 20.815 3.2 ;
        RECT 20.04 2.24 20.28 2.48 ;
        RECT 20.525 2.48 22.345 2.72 ;
        RECT 20.55 2.72 20.79 2.96 ;
        RECT 22.055 2.96 23.875 3.2 ;
        RECT 22.08 2.72 22.32 2.96 ;
        RECT 26.135 2 26.425 2.24 ;
        RECT 26.135 2.48 26.425 2.72 ;
        RECT 26.135 2.96 26.425 3.2 ;
        RECT 26.16 2.24 26.4 2.48 ;
        RECT 26.16 2.72 26.4 2.96 ;
        RECT 27.665 2.96 28.465 3.2 ;
        RECT 28.175 2 28.465 2.24 ;
        RECT 28.175 2.48 28.465 2.72 ;
        RECT 28.2 2.24 28.44 2.48 ;
        RECT 28.2 2.72 28.44 2.96 ;
        RECT 28.685 2 29.995 2.24 ;
        RECT 28.685 2.96 34.075 3.2 ;
        RECT 30.215 0.53 33.055 0.77 ;
        RECT 32.255 2 37.645 2.24 ;
        RECT 32.255 2.48 32.545 2.72 ;
        RECT 32.28 2.24 32.52 2.48 ;
        RECT 34.295 0.53 38.155 0.77 ;
        RECT 34.295 2.48 35.605 2.72 ;
        RECT 34.295 2.96 34.585 3.2 ;
        RECT 34.32 2.72 34.56 2.96 ;
        RECT 36.845 2.96 38.155 3.2 ;
        RECT 37.355 2.48 38.665 2.72 ;
        RECT 37.38 2.24 37.62 2.48 ;
        RECT 38.375 2.96 40.195 3.2 ;
        RECT 38.4 2.72 38.64 2.96 ;
        RECT 39.905 2 41.725 2.24 ;
        RECT 39.905 2.48 41.725 2.72 ;
        RECT 41.435 0.53 56.005 0.77 ;
        RECT 43.475 2 47.845 2.24 ;
        RECT 43.985 2.96 45.805 3.2 ;
        RECT 45.515 2.48 47.335 2.72 ;
        RECT 45.54 2.72 45.78 2.96 ;
        RECT 47.045 2.96 47.845 3.2 ;
        RECT 47.07 2.72 47.31 2.96 ;
        RECT 47.555 2.48 47.845 2.72 ;
        RECT 47.58 2.24 47.82 2.48 ;
        RECT 48.065 2.48 50.395 2.72 ;
        RECT 48.065 2.96 50.395 3.2 ;
        RECT 50.615 2.96 53.965 3.2 ;
        RECT 53.165 2 53.2 2.24 ;
        RECT 53.165 2.48 53.2 2.72 ;
        RECT 53.19 2.24 53.2 2.48 ;
        RECT 56.225 2 60.595 2.24 ;
        RECT 56.735 2.96 58.555 3.2 ;
        RECT 58.265 2.48 60.085 2.72 ;
        RECT 58.29 2.72 58.53 2.96 ;
        RECT 58.295 1.52 60.34 1.76 ;
        RECT 59.795 2.96 60.595 3.2 ;
        RECT 59.82 2.72 60.06 2.96 ;
        RECT 60.305 2.48 60.595 2.72 ;
        RECT 60.33 2.24 60.57 2.48 ;
        RECT 60.815 2.48 63.145 2.72 ;
        RECT 60.815 2.96 63.145 3.2 ;
        RECT 62.375 1.04 65.44 1.28 ;
        RECT 63.365 2.96 66.715 3.2 ;
        RECT 65.915 2 65.95 2.24 ;
        RECT 65.915 2.48 65.95 2.72 ;
        RECT 65.94 2.24 65.95 2.48 ;
    LAYER Via1 ;
        RECT 0.685 2.505 0.875 2.695 ;
        RECT 1.195 2.985 1.385 3.175 ;
        RECT 1.705 2.025 1.895 2.215 ;
        RECT 2.215 2.985 2.405 3.175 ;
        RECT 2.47 1.065 2.66 1.255 ;
        RECT 3.49 1.065 3.68 1.255 ;
        RECT 4.255 2.985 4.445 3.175 ;
        RECT 4.765 2.505 4.955 2.695 ;
        RECT 4.765 2.985 4.955 3.175 ;
        RECT 5.785 2.505 5.975 2.695 ;
        RECT 6.55 1.065 6.74 1.255 ;
        RECT 6.805 2.505 6.995 2.695 ;
        RECT 6.805 2.985 6.995 3.175 ;
        RECT 7.06 1.065 7.25 1.255 ;
        RECT 7.315 2.505 7.505 2.695 ;
        RECT 7.315 2.985 7.505 3.175 ;
        RECT 7.57 1.545 7.76 1.735 ;
        RECT 7.825 2.025 8.015 2.215 ;
        RECT 8.08 1.545 8.27 1.735 ;
        RECT 9.355 2.505 9.545 2.695 ;
        RECT 10.63 1.545 10.82 1.735 ;
        RECT 10.885 2.985 11.075 3.175 ;
        RECT 11.395 2.025 11.585 2.215 ;
        RECT 11.905 0.555 12.095 0.745 ;
        RECT 13.435 2.505 13.625 2.695 ;
        RECT 13.945 2.985 14.135 3.175 ;
        RECT 14.455 2.025 14.645 2.215 ;
        RECT 14.965 2.985 15.155 3.175 ;
        RECT 15.22 1.065 15.41 1.255 ;
        RECT 16.24 1.065 16.43 1.255 ;
        RECT 17.005 2.985 17.195 3.175 ;
        RECT 17.515 2.505 17.705 2.695 ;
        RECT 17.515 2.985 17.705 3.175 ;
        RECT 18.535 2.505 18.725 2.695 ;
        RECT 19.3 1.065 19.49 1.255 ;
        RECT 19.555 2.505 19.745 2.695 ;
        RECT 19.555 2.985 19.745 3.175 ;
        RECT 19.81 1.065 20 1.255 ;
        RECT 20.065 2.505 20.255 2.695 ;
        RECT 20.065 2.985 20.255 3.175 ;
        RECT 20.32 1.545 20.51 1.735 ;
        RECT 20.575 2.025 20.765 2.215 ;
        RECT 20.83 1.545 21.02 1.735 ;
        RECT 22.105 2.505 22.295 2.695 ;
        RECT 23.38 1.545 23.57 1.735 ;
        RECT 23.635 2.985 23.825 3.175 ;
        RECT 24.145 2.025 24.335 2.215 ;
        RECT 26.185 0.555 26.375 0.745 ;
        RECT 26.185 2.025 26.375 2.215 ;
        RECT 26.185 2.985 26.375 3.175 ;
        RECT 27.715 0.555 27.905 0.745 ;
        RECT 27.715 2.985 27.905 3.175 ;
        RECT 28.225 2.025 28.415 2.215 ;
        RECT 28.735 2.025 28.925 2.215 ;
        RECT 28.735 2.985 28.925 3.175 ;
        RECT 29.755 2.025 29.945 2.215 ;
        RECT 30.265 0.555 30.455 0.745 ;
        RECT 32.305 2.505 32.495 2.695 ;
        RECT 32.815 0.555 33.005 0.745 ;
        RECT 33.835 2.985 34.025 3.175 ;
        RECT 34.345 0.555 34.535 0.745 ;
        RECT 34.345 2.985 34.535 3.175 ;
        RECT 35.365 2.505 35.555 2.695 ;
        RECT 35.875 0.555 36.065 0.745 ;
        RECT 36.895 2.985 37.085 3.175 ;
        RECT 37.915 0.555 38.105 0.745 ;
        RECT 37.915 2.985 38.105 3.175 ;
        RECT 39.955 2.025 40.145 2.215 ;
        RECT 39.955 2.505 40.145 2.695 ;
        RECT 39.955 2.985 40.145 3.175 ;
        RECT 41.485 0.555 41.675 0.745 ;
        RECT 41.485 2.025 41.675 2.215 ;
        RECT 41.485 2.505 41.675 2.695 ;
        RECT 43.525 2.025 43.715 2.215 ;
        RECT 44.035 2.985 44.225 3.175 ;
        RECT 44.29 1.545 44.48 1.735 ;
        RECT 45.565 2.505 45.755 2.695 ;
        RECT 46.84 1.545 47.03 1.735 ;
        RECT 47.095 2.025 47.285 2.215 ;
        RECT 47.35 1.545 47.54 1.735 ;
        RECT 47.605 2.505 47.795 2.695 ;
        RECT 47.605 2.985 47.795 3.175 ;
        RECT 47.86 1.065 48.05 1.255 ;
        RECT 48.115 2.505 48.305 2.695 ;
        RECT 48.115 2.985 48.305 3.175 ;
        RECT 48.37 1.065 48.56 1.255 ;
        RECT 49.135 2.505 49.325 2.695 ;
        RECT 50.155 2.505 50.345 2.695 ;
        RECT 50.155 2.985 50.345 3.175 ;
        RECT 50.665 2.985 50.855 3.175 ;
        RECT 51.43 1.065 51.62 1.255 ;
        RECT 52.45 1.065 52.64 1.255 ;
        RECT 52.705 2.985 52.895 3.175 ;
        RECT 53.215 2.025 53.405 2.215 ;
        RECT 53.725 2.985 53.915 3.175 ;
        RECT 54.235 2.505 54.425 2.695 ;
        RECT 55.765 0.555 55.955 0.745 ;
        RECT 56.275 2.025 56.465 2.215 ;
        RECT 56.785 2.985 56.975 3.175 ;
        RECT 57.04 1.545 57.23 1.735 ;
        RECT 58.315 2.505 58.505 2.695 ;
        RECT 59.59 1.545 59.78 1.735 ;
        RECT 59.845 2.025 60.035 2.215 ;
        RECT 60.1 1.545 60.29 1.735 ;
        RECT 60.355 2.505 60.545 2.695 ;
        RECT 60.355 2.985 60.545 3.175 ;
        RECT 60.61 1.065 60.8 1.255 ;
        RECT 60.865 2.505 61.055 2.695 ;
        RECT 60.865 2.985 61.055 3.175 ;
        RECT 61.12 1.065 61.31 1.255 ;
        RECT 61.885 2.505 62.075 2.695 ;
        RECT 62.905 2.505 63.095 2.695 ;
        RECT 62.905 2.985 63.095 3.175 ;
        RECT 63.415 2.985 63.605 3.175 ;
        RECT 64.18 1.065 64.37 1.255 ;
        RECT 65.2 1.065 65.39 1.255 ;
        RECT 65.455 2.985 65.645 3.175 ;
        RECT 65.965 2.025 66.155 2.215 ;
        RECT 66.475 2.985 66.665 3.175 ;
        RECT 66.985 2.505 67.175 2.695 ;
  END
END ucf_lut4_1

END LIBRARY
