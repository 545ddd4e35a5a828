VERSION 5.7 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR "/" ;

MACRO ucf_lut4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ucf_lut4_1 0 0 ;
  SIZE 70.56 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN C0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.42 2.015 0.885 2.225 ;
        RECT 0.65 0.55 0.91 0.83 ;
        RECT 0.675 0.545 0.885 0.55 ;
        RECT 0.675 0.83 0.885 2.015 ;
        RECT 0.675 2.225 0.885 2.745 ;
        RECT 1.67 2.95 1.93 3.23 ;
        RECT 1.695 2.455 1.905 2.95 ;
      LAYER Metal2 ;
        RECT 0.635 2.48 1.945 2.72 ;
    END
  END C0
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.65 2.935 0.91 3.3 ;
        RECT 1.67 0.55 2.67 0.755 ;
        RECT 1.67 0.755 1.93 0.83 ;
        RECT 1.695 0.545 2.67 0.55 ;
        RECT 2.205 1.535 2.67 1.745 ;
        RECT 2.205 1.745 2.415 2.495 ;
        RECT 2.205 2.495 2.67 2.705 ;
        RECT 2.205 2.705 2.415 3.225 ;
        RECT 2.46 0.755 2.67 1.535 ;
      LAYER Metal2 ;
        RECT 0.635 2.96 2.455 3.2 ;
    END
  END C1
  PIN C10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 50.63 2.95 50.89 3.23 ;
        RECT 50.655 2.495 52.395 2.705 ;
        RECT 50.655 2.705 50.865 2.95 ;
        RECT 51.65 0.55 52.65 0.755 ;
        RECT 51.65 0.755 51.91 0.83 ;
        RECT 51.675 0.545 52.65 0.55 ;
        RECT 52.185 2.015 52.65 2.225 ;
        RECT 52.185 2.225 52.395 2.495 ;
        RECT 52.44 0.755 52.65 2.015 ;
    END
  END C10
  PIN C11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 49.635 0.545 50.865 0.55 ;
        RECT 49.635 0.55 50.89 0.755 ;
        RECT 49.635 0.755 49.845 2.265 ;
        RECT 50.63 0.755 50.89 0.83 ;
        RECT 51.65 2.95 51.91 2.975 ;
        RECT 51.65 2.975 52.14 3.185 ;
        RECT 51.65 3.185 51.91 3.23 ;
        RECT 51.675 2.935 51.885 2.95 ;
      LAYER Metal2 ;
        RECT 49.595 2 50.395 2.24 ;
        RECT 50.105 2.48 51.925 2.72 ;
        RECT 50.13 2.24 50.37 2.48 ;
        RECT 51.635 2.96 51.925 3.2 ;
        RECT 51.66 2.72 51.9 2.96 ;
    END
  END C11
  PIN C12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 68.48 2.95 68.74 3.23 ;
        RECT 68.505 2.455 68.715 2.95 ;
        RECT 69.5 0.55 69.76 0.83 ;
        RECT 69.525 0.545 69.735 0.55 ;
        RECT 69.525 0.83 69.735 2.015 ;
        RECT 69.525 2.015 69.99 2.225 ;
        RECT 69.525 2.225 69.735 2.745 ;
      LAYER Metal2 ;
        RECT 68.465 2.48 69.775 2.72 ;
    END
  END C12
  PIN C13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 67.74 0.545 68.715 0.55 ;
        RECT 67.74 0.55 68.74 0.755 ;
        RECT 67.74 0.755 67.95 1.535 ;
        RECT 67.74 1.535 68.205 1.745 ;
        RECT 67.74 2.495 68.205 2.705 ;
        RECT 67.995 1.745 68.205 2.495 ;
        RECT 67.995 2.705 68.205 3.225 ;
        RECT 68.48 0.755 68.74 0.83 ;
        RECT 69.5 2.935 69.76 3.3 ;
      LAYER Metal2 ;
        RECT 67.955 2.96 69.775 3.2 ;
    END
  END C13
  PIN C14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 63.89 2.935 64.15 3.3 ;
        RECT 65.445 2.935 65.655 2.975 ;
        RECT 65.445 2.975 66.165 3.185 ;
        RECT 65.445 3.185 65.655 3.225 ;
        RECT 65.7 1.975 66.165 2.265 ;
        RECT 65.955 2.935 66.165 2.975 ;
        RECT 65.955 3.185 66.165 3.225 ;
      LAYER Metal2 ;
        RECT 63.875 2.96 65.695 3.2 ;
        RECT 65.915 2 66.205 2.24 ;
        RECT 65.915 2.48 66.205 2.72 ;
        RECT 65.915 2.96 66.205 3.2 ;
        RECT 65.94 2.24 66.18 2.48 ;
        RECT 65.94 2.72 66.18 2.96 ;
    END
  END C14
  PIN C15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 63.15 1.975 63.36 2.015 ;
        RECT 63.15 2.015 64.125 2.225 ;
        RECT 63.15 2.225 63.36 2.265 ;
        RECT 63.915 1.975 64.125 2.015 ;
        RECT 63.915 2.225 64.125 2.265 ;
        RECT 64.91 2.95 65.17 3.23 ;
        RECT 64.935 2.455 65.145 2.95 ;
      LAYER Metal2 ;
        RECT 63.875 2 64.165 2.24 ;
        RECT 63.875 2.48 65.185 2.72 ;
        RECT 63.9 2.24 64.14 2.48 ;
    END
  END C15
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.245 1.975 4.71 2.265 ;
        RECT 4.245 2.935 4.455 2.975 ;
        RECT 4.245 2.975 4.965 3.185 ;
        RECT 4.245 3.185 4.455 3.225 ;
        RECT 4.755 2.935 4.965 2.975 ;
        RECT 4.755 3.185 4.965 3.225 ;
        RECT 6.26 2.935 6.52 3.3 ;
      LAYER Metal2 ;
        RECT 4.205 2 4.495 2.24 ;
        RECT 4.205 2.48 4.495 2.72 ;
        RECT 4.205 2.96 4.495 3.2 ;
        RECT 4.23 2.24 4.47 2.48 ;
        RECT 4.23 2.72 4.47 2.96 ;
        RECT 4.715 2.96 6.535 3.2 ;
    END
  END C2
  PIN C3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.24 2.95 5.5 3.23 ;
        RECT 5.265 2.455 5.475 2.95 ;
        RECT 6.285 1.975 6.495 2.015 ;
        RECT 6.285 2.015 7.26 2.225 ;
        RECT 6.285 2.225 6.495 2.265 ;
        RECT 7.05 1.975 7.26 2.015 ;
        RECT 7.05 2.225 7.26 2.265 ;
      LAYER Metal2 ;
        RECT 5.225 2.48 6.535 2.72 ;
        RECT 6.245 2 6.535 2.24 ;
        RECT 6.27 2.24 6.51 2.48 ;
    END
  END C3
  PIN C4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.91 0.55 14.17 0.83 ;
        RECT 13.935 0.545 14.145 0.55 ;
        RECT 13.935 0.83 14.145 1.535 ;
        RECT 13.935 1.535 14.4 1.745 ;
        RECT 14.19 1.745 14.4 1.975 ;
        RECT 14.19 1.975 14.655 2.225 ;
        RECT 14.445 2.225 14.655 2.265 ;
        RECT 14.93 2.95 15.19 2.975 ;
        RECT 14.93 2.975 15.675 3.185 ;
        RECT 14.93 3.185 15.19 3.23 ;
        RECT 15.465 2.455 15.675 2.975 ;
      LAYER Metal2 ;
        RECT 14.405 2 15.205 2.24 ;
        RECT 14.915 2.48 15.715 2.72 ;
        RECT 14.94 2.24 15.18 2.48 ;
    END
  END C4
  PIN C5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.91 2.95 14.17 3.23 ;
        RECT 13.935 2.495 15.165 2.705 ;
        RECT 13.935 2.705 14.145 2.95 ;
        RECT 14.93 0.55 15.42 0.83 ;
        RECT 14.955 0.545 15.42 0.55 ;
        RECT 14.955 2.015 15.42 2.225 ;
        RECT 14.955 2.225 15.165 2.495 ;
        RECT 15.21 0.83 15.42 2.015 ;
    END
  END C5
  PIN C6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.76 0.545 18.735 0.55 ;
        RECT 17.76 0.55 18.76 0.755 ;
        RECT 17.76 0.755 17.97 2.015 ;
        RECT 17.76 2.015 18.225 2.225 ;
        RECT 18.015 2.225 18.225 2.495 ;
        RECT 18.015 2.495 19.755 2.705 ;
        RECT 18.5 0.755 18.76 0.83 ;
        RECT 19.52 2.95 19.78 3.23 ;
        RECT 19.545 2.705 19.755 2.95 ;
    END
  END C6
  PIN C7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.27 2.975 18.76 3.185 ;
        RECT 18.5 2.95 18.76 2.975 ;
        RECT 18.5 3.185 18.76 3.23 ;
        RECT 18.525 2.935 18.735 2.95 ;
        RECT 19.52 0.55 20.775 0.755 ;
        RECT 19.52 0.755 19.78 0.83 ;
        RECT 19.545 0.545 20.775 0.55 ;
        RECT 20.565 0.755 20.775 2.265 ;
      LAYER Metal2 ;
        RECT 18.485 2.48 20.305 2.72 ;
        RECT 18.485 2.96 18.775 3.2 ;
        RECT 18.51 2.72 18.75 2.96 ;
        RECT 20.015 2 20.815 2.24 ;
        RECT 20.04 2.24 20.28 2.48 ;
    END
  END C7
  PIN C8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 54.735 2.455 54.945 2.975 ;
        RECT 54.735 2.975 55.48 3.185 ;
        RECT 55.22 2.95 55.48 2.975 ;
        RECT 55.22 3.185 55.48 3.23 ;
        RECT 55.755 1.975 56.22 2.225 ;
        RECT 55.755 2.225 55.965 2.265 ;
        RECT 56.01 1.535 56.475 1.745 ;
        RECT 56.01 1.745 56.22 1.975 ;
        RECT 56.24 0.55 56.5 0.83 ;
        RECT 56.265 0.545 56.475 0.55 ;
        RECT 56.265 0.83 56.475 1.535 ;
      LAYER Metal2 ;
        RECT 54.695 2.48 55.495 2.72 ;
        RECT 55.205 2 56.005 2.24 ;
        RECT 55.23 2.24 55.47 2.48 ;
    END
  END C8
  PIN C9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 54.99 0.545 55.455 0.55 ;
        RECT 54.99 0.55 55.48 0.83 ;
        RECT 54.99 0.83 55.2 2.015 ;
        RECT 54.99 2.015 55.455 2.225 ;
        RECT 55.245 2.225 55.455 2.495 ;
        RECT 55.245 2.495 56.475 2.705 ;
        RECT 56.24 2.95 56.5 3.23 ;
        RECT 56.265 2.705 56.475 2.95 ;
    END
  END C9
  PIN I0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.895 1.015 2.215 1.305 ;
        RECT 3.425 1.015 3.745 1.305 ;
        RECT 6.285 1.055 6.805 1.265 ;
        RECT 6.485 1.015 6.805 1.055 ;
        RECT 6.485 1.265 6.805 1.305 ;
        RECT 15.665 1.015 15.985 1.305 ;
        RECT 16.685 1.015 17.005 1.305 ;
        RECT 19.745 1.015 20.065 1.055 ;
        RECT 19.745 1.055 20.265 1.265 ;
        RECT 19.745 1.265 20.065 1.305 ;
        RECT 50.145 1.055 50.665 1.265 ;
        RECT 50.345 1.015 50.665 1.055 ;
        RECT 50.345 1.265 50.665 1.305 ;
        RECT 53.405 1.015 53.725 1.305 ;
        RECT 54.425 1.015 54.745 1.305 ;
        RECT 63.605 1.015 63.925 1.055 ;
        RECT 63.605 1.055 64.125 1.265 ;
        RECT 63.605 1.265 63.925 1.305 ;
        RECT 66.665 1.015 66.985 1.305 ;
        RECT 68.195 1.015 68.515 1.305 ;
      LAYER Metal2 ;
        RECT 1.91 1.04 68.5 1.28 ;
    END
  END I0
  PIN I1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.525 1.495 8.845 1.785 ;
        RECT 10.365 1.975 10.83 2.265 ;
        RECT 21.275 1.495 21.595 1.785 ;
        RECT 21.785 1.495 22.105 1.785 ;
        RECT 21.84 1.785 22.05 2.745 ;
        RECT 23.825 1.495 24.145 1.535 ;
        RECT 23.825 1.535 24.345 1.745 ;
        RECT 23.825 1.745 24.145 1.785 ;
        RECT 46.065 1.535 46.585 1.745 ;
        RECT 46.265 1.495 46.585 1.535 ;
        RECT 46.265 1.745 46.585 1.785 ;
        RECT 48.305 1.495 48.625 1.785 ;
        RECT 48.36 1.785 48.57 2.745 ;
        RECT 48.815 1.495 49.135 1.785 ;
        RECT 59.58 1.975 60.045 2.265 ;
        RECT 61.565 1.495 61.885 1.785 ;
      LAYER Metal2 ;
        RECT 8.54 1.52 61.87 1.76 ;
        RECT 10.325 2 10.615 2.24 ;
        RECT 10.35 1.76 10.59 2 ;
        RECT 59.795 2 60.085 2.24 ;
        RECT 59.82 1.76 60.06 2 ;
    END
  END I1
  PIN I2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 31.02 1.975 31.23 2.015 ;
        RECT 31.02 2.015 31.995 2.225 ;
        RECT 31.02 2.225 31.23 2.265 ;
        RECT 31.785 1.975 31.995 2.015 ;
        RECT 31.785 2.225 31.995 2.265 ;
        RECT 32.805 1.975 33.27 2.225 ;
        RECT 32.805 2.225 33.015 2.265 ;
        RECT 33.06 1.535 38.37 1.745 ;
        RECT 33.06 1.745 33.27 1.975 ;
        RECT 38.16 1.495 38.37 1.535 ;
        RECT 38.16 1.745 38.37 1.785 ;
      LAYER Metal2 ;
        RECT 31.745 2 33.055 2.24 ;
    END
  END I2
  PIN I3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 36.63 2.455 36.84 2.495 ;
        RECT 36.63 2.495 37.095 2.705 ;
        RECT 36.63 2.705 36.84 2.745 ;
    END
  END I3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 70.56 4 ;
        RECT 3.71 2.95 3.97 3.56 ;
        RECT 8.3 2.95 8.56 3.56 ;
        RECT 12.89 2.73 13.15 3.56 ;
        RECT 16.97 2.95 17.23 3.56 ;
        RECT 21.56 2.95 21.82 3.56 ;
        RECT 26.15 2.73 26.41 3.56 ;
        RECT 31.25 2.95 31.51 3.56 ;
        RECT 36.86 2.95 37.12 3.56 ;
        RECT 42.47 2.25 42.73 3.56 ;
        RECT 44 2.73 44.26 3.56 ;
        RECT 48.59 2.95 48.85 3.56 ;
        RECT 53.18 2.95 53.44 3.56 ;
        RECT 57.26 2.73 57.52 3.56 ;
        RECT 61.85 2.95 62.11 3.56 ;
        RECT 66.44 2.95 66.7 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 70.56 0.22 ;
        RECT 3.71 0.22 3.97 0.83 ;
        RECT 8.3 0.22 8.56 0.83 ;
        RECT 12.89 0.22 13.15 0.83 ;
        RECT 16.97 0.22 17.23 0.83 ;
        RECT 21.56 0.22 21.82 0.83 ;
        RECT 26.15 0.22 26.41 0.83 ;
        RECT 31.25 0.22 31.51 0.83 ;
        RECT 36.86 0.22 37.12 0.83 ;
        RECT 42.47 0.22 42.73 1.15 ;
        RECT 44 0.22 44.26 0.83 ;
        RECT 48.59 0.22 48.85 0.83 ;
        RECT 53.18 0.22 53.44 0.83 ;
        RECT 57.26 0.22 57.52 0.83 ;
        RECT 61.85 0.22 62.11 0.83 ;
        RECT 66.44 0.22 66.7 0.83 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 41.73 0.545 42.195 0.55 ;
        RECT 41.73 0.55 42.22 0.755 ;
        RECT 41.96 0.755 42.22 1.15 ;
        RECT 41.96 2.25 42.22 3.23 ;
        RECT 41.985 1.15 42.195 2.25 ;
    END
  END X
  OBS
    LAYER Metal1 ;
        RECT 1.16 0.55 1.42 0.83 ;
        RECT 1.16 2.95 1.42 3.23 ;
        RECT 1.185 0.545 1.395 0.55 ;
        RECT 1.185 0.83 1.395 2.015 ;
        RECT 1.185 2.015 1.905 2.225 ;
        RECT 1.185 2.225 1.395 2.95 ;
        RECT 1.695 1.975 1.905 2.015 ;
        RECT 1.695 2.225 1.905 2.265 ;
        RECT 2.97 0.545 3.435 0.55 ;
        RECT 2.97 0.55 3.46 0.83 ;
        RECT 2.97 0.83 3.18 1.535 ;
        RECT 2.97 1.535 3.435 1.785 ;
        RECT 3.2 2.95 3.46 3.23 ;
        RECT 3.225 1.785 3.435 2.495 ;
        RECT 3.225 2.495 4.71 2.705 ;
        RECT 3.225 2.705 3.435 2.95 ;
        RECT 3.735 1.535 8.28 1.745 ;
        RECT 3.735 1.745 3.945 2.265 ;
        RECT 4.5 0.545 5.475 0.55 ;
        RECT 4.5 0.55 5.5 0.755 ;
        RECT 4.5 0.755 4.71 1.305 ;
        RECT 4.5 2.455 4.71 2.495 ;
        RECT 4.5 2.705 4.71 2.745 ;
        RECT 5.01 1.015 5.22 1.055 ;
        RECT 5.01 1.055 5.985 1.265 ;
        RECT 5.01 1.265 5.22 1.305 ;
        RECT 5.01 1.975 5.22 2.015 ;
        RECT 5.01 2.015 5.985 2.225 ;
        RECT 5.01 2.225 5.22 2.265 ;
        RECT 5.24 0.755 5.5 0.83 ;
        RECT 5.75 0.55 6.01 0.83 ;
        RECT 5.75 2.95 6.01 3.23 ;
        RECT 5.775 0.545 5.985 0.55 ;
        RECT 5.775 0.83 5.985 1.055 ;
        RECT 5.775 2.225 5.985 2.495 ;
        RECT 5.775 2.495 9.555 2.705 ;
        RECT 5.775 2.705 5.985 2.95 ;
        RECT 6.26 0.55 7.26 0.755 ;
        RECT 6.26 0.755 6.52 0.83 ;
        RECT 6.285 0.545 7.26 0.55 ;
        RECT 7.05 0.755 7.26 1.305 ;
        RECT 7.56 0.545 8.025 0.55 ;
        RECT 7.56 0.55 8.05 0.83 ;
        RECT 7.56 0.83 7.77 1.305 ;
        RECT 7.56 1.975 8.025 2.015 ;
        RECT 7.56 2.015 9.3 2.225 ;
        RECT 7.56 2.225 8.025 2.265 ;
        RECT 7.79 2.935 8.05 3.3 ;
        RECT 8.07 1.055 10.065 1.265 ;
        RECT 8.07 1.265 8.28 1.535 ;
        RECT 9.09 1.495 9.3 2.015 ;
        RECT 9.345 2.705 9.555 2.975 ;
        RECT 9.345 2.975 10.09 3.185 ;
        RECT 9.83 0.55 10.09 0.83 ;
        RECT 9.83 2.95 10.09 2.975 ;
        RECT 9.83 3.185 10.09 3.23 ;
        RECT 9.855 0.545 10.065 0.55 ;
        RECT 9.855 0.83 10.065 1.055 ;
        RECT 9.855 1.265 10.065 2.495 ;
        RECT 9.855 2.495 11.085 2.705 ;
        RECT 9.855 2.935 10.065 2.95 ;
        RECT 10.34 0.55 10.6 0.83 ;
        RECT 10.34 2.935 10.6 3.3 ;
        RECT 10.365 0.545 10.575 0.55 ;
        RECT 10.365 0.83 10.575 1.535 ;
        RECT 10.365 1.535 12.36 1.745 ;
        RECT 10.85 0.55 11.11 0.83 ;
        RECT 10.85 2.95 11.11 3.23 ;
        RECT 10.875 0.545 11.085 0.55 ;
        RECT 10.875 0.83 11.085 1.015 ;
        RECT 10.875 1.015 11.34 1.265 ;
        RECT 10.875 2.705 11.085 2.95 ;
        RECT 11.13 1.265 11.34 1.305 ;
        RECT 11.13 1.975 11.34 2.015 ;
        RECT 11.13 2.015 11.595 2.265 ;
        RECT 11.385 2.265 11.595 2.745 ;
        RECT 11.385 2.935 11.595 2.975 ;
        RECT 11.385 2.975 12.105 3.185 ;
        RECT 11.385 3.185 11.595 3.225 ;
        RECT 11.64 0.545 12.615 0.55 ;
        RECT 11.64 0.55 12.64 0.755 ;
        RECT 11.64 0.755 11.85 1.305 ;
        RECT 11.895 1.745 12.105 1.975 ;
        RECT 11.895 1.975 12.36 2.265 ;
        RECT 11.895 2.265 12.105 2.975 ;
        RECT 12.15 1.055 12.87 1.265 ;
        RECT 12.15 1.265 12.36 1.535 ;
        RECT 12.38 0.755 12.64 0.83 ;
        RECT 12.38 2.73 12.64 3.23 ;
        RECT 12.405 0.505 12.615 0.545 ;
        RECT 12.405 2.455 12.615 2.73 ;
        RECT 12.66 1.015 12.87 1.055 ;
        RECT 12.66 1.265 12.87 1.305 ;
        RECT 12.66 1.495 12.87 1.535 ;
        RECT 12.66 1.535 13.125 1.785 ;
        RECT 12.915 1.785 13.125 2.265 ;
        RECT 14.42 0.55 14.68 0.83 ;
        RECT 14.42 2.935 14.68 3.3 ;
        RECT 14.445 0.545 14.655 0.55 ;
        RECT 14.445 0.83 14.655 1.055 ;
        RECT 14.445 1.055 14.91 1.265 ;
        RECT 14.7 1.265 14.91 1.785 ;
        RECT 15.72 1.495 15.93 1.975 ;
        RECT 15.72 1.975 16.185 2.225 ;
        RECT 15.975 2.225 16.185 3.225 ;
        RECT 16.23 0.545 16.695 0.55 ;
        RECT 16.23 0.55 16.72 0.83 ;
        RECT 16.23 0.83 16.44 1.535 ;
        RECT 16.23 1.535 17.46 1.745 ;
        RECT 16.23 1.745 16.695 1.785 ;
        RECT 16.46 2.95 16.72 3.23 ;
        RECT 16.485 1.785 16.695 2.95 ;
        RECT 16.995 1.975 17.46 2.265 ;
        RECT 17.25 1.015 17.46 1.535 ;
        RECT 18.27 1.495 18.48 1.535 ;
        RECT 18.27 1.535 18.735 1.785 ;
        RECT 18.525 1.785 18.735 2.015 ;
        RECT 18.525 2.015 20.265 2.225 ;
        RECT 19.01 0.55 19.27 0.83 ;
        RECT 19.01 2.935 19.27 3.3 ;
        RECT 19.035 0.545 19.245 0.55 ;
        RECT 19.035 0.83 19.245 1.055 ;
        RECT 19.035 1.055 19.5 1.265 ;
        RECT 19.29 1.265 19.5 1.535 ;
        RECT 19.29 1.535 20.01 1.745 ;
        RECT 19.8 1.495 20.01 1.535 ;
        RECT 19.8 1.745 20.01 1.785 ;
        RECT 20.055 2.225 20.265 2.495 ;
        RECT 20.055 2.495 21.54 2.705 ;
        RECT 20.055 2.935 20.775 3.225 ;
        RECT 21.05 0.55 21.31 0.83 ;
        RECT 21.05 2.935 21.31 3.3 ;
        RECT 21.075 0.545 21.285 0.55 ;
        RECT 21.075 0.83 21.285 1.055 ;
        RECT 21.075 1.055 22.05 1.265 ;
        RECT 21.33 1.975 21.54 2.495 ;
        RECT 21.84 1.015 22.05 1.055 ;
        RECT 21.84 1.265 22.05 1.305 ;
        RECT 22.095 2.935 22.56 3.225 ;
        RECT 22.35 0.545 23.325 0.55 ;
        RECT 22.35 0.55 23.35 0.755 ;
        RECT 22.35 0.755 22.56 2.015 ;
        RECT 22.35 2.015 24.09 2.225 ;
        RECT 22.35 2.225 22.56 2.265 ;
        RECT 22.605 2.455 22.815 2.495 ;
        RECT 22.605 2.495 23.325 2.705 ;
        RECT 22.605 2.705 22.815 2.745 ;
        RECT 22.86 1.015 23.07 1.785 ;
        RECT 23.09 0.755 23.35 0.83 ;
        RECT 23.09 2.95 23.35 3.23 ;
        RECT 23.115 2.455 23.325 2.495 ;
        RECT 23.115 2.705 23.325 2.95 ;
        RECT 23.6 0.55 23.86 0.83 ;
        RECT 23.6 2.935 23.86 3.3 ;
        RECT 23.625 0.545 23.835 0.55 ;
        RECT 23.625 0.83 23.835 1.055 ;
        RECT 23.625 1.055 24.6 1.265 ;
        RECT 23.88 2.225 24.09 2.495 ;
        RECT 23.88 2.495 24.345 2.705 ;
        RECT 24.11 0.55 25.11 0.755 ;
        RECT 24.11 0.755 24.37 0.83 ;
        RECT 24.11 2.95 24.37 3.23 ;
        RECT 24.135 0.545 25.11 0.55 ;
        RECT 24.135 2.705 24.345 2.95 ;
        RECT 24.39 1.015 24.6 1.055 ;
        RECT 24.39 1.265 24.6 1.305 ;
        RECT 24.645 2.455 24.855 2.495 ;
        RECT 24.645 2.495 25.365 2.705 ;
        RECT 24.645 2.705 24.855 2.745 ;
        RECT 24.645 2.935 25.11 3.225 ;
        RECT 24.9 0.755 25.11 1.055 ;
        RECT 24.9 1.055 25.365 1.265 ;
        RECT 25.155 1.265 25.365 2.495 ;
        RECT 25.64 0.55 25.9 0.83 ;
        RECT 25.64 2.73 25.9 3.23 ;
        RECT 25.665 0.545 25.875 0.55 ;
        RECT 25.665 0.83 25.875 2.015 ;
        RECT 25.665 2.015 27.915 2.225 ;
        RECT 25.665 2.225 25.875 2.73 ;
        RECT 26.94 2.455 27.405 2.745 ;
        RECT 27.195 0.505 27.405 0.545 ;
        RECT 27.195 0.545 27.915 0.55 ;
        RECT 27.195 0.55 27.94 0.755 ;
        RECT 27.195 0.755 27.405 0.795 ;
        RECT 27.68 0.755 27.94 0.83 ;
        RECT 27.68 2.95 27.94 3.23 ;
        RECT 27.705 0.83 27.915 1.055 ;
        RECT 27.705 1.055 28.425 1.265 ;
        RECT 27.705 1.975 27.915 2.015 ;
        RECT 27.705 2.225 27.915 2.95 ;
        RECT 28.19 0.465 28.45 0.83 ;
        RECT 28.19 2.935 28.45 3.3 ;
        RECT 28.215 1.265 28.425 2.495 ;
        RECT 28.215 2.495 28.935 2.705 ;
        RECT 28.7 0.55 28.96 0.83 ;
        RECT 28.7 2.95 28.96 3.23 ;
        RECT 28.725 0.545 28.935 0.55 ;
        RECT 28.725 0.83 28.935 2.265 ;
        RECT 28.725 2.705 28.935 2.95 ;
        RECT 29.235 0.505 29.445 0.545 ;
        RECT 29.235 0.545 30.21 0.755 ;
        RECT 29.235 0.755 29.445 0.795 ;
        RECT 29.235 2.455 29.7 2.705 ;
        RECT 29.235 2.705 29.445 2.745 ;
        RECT 29.235 2.935 29.445 2.975 ;
        RECT 29.235 2.975 30.21 3.185 ;
        RECT 29.235 3.185 29.445 3.225 ;
        RECT 29.49 1.015 29.7 2.455 ;
        RECT 30 0.755 30.21 1.535 ;
        RECT 30 1.535 32.76 1.745 ;
        RECT 30 1.745 30.21 2.975 ;
        RECT 30.51 1.015 30.975 1.055 ;
        RECT 30.51 1.055 31.74 1.265 ;
        RECT 30.51 1.265 30.72 1.305 ;
        RECT 30.74 0.55 31 0.83 ;
        RECT 30.74 2.95 31 3.23 ;
        RECT 30.765 0.545 30.975 0.55 ;
        RECT 30.765 0.83 30.975 1.015 ;
        RECT 30.765 2.495 31.995 2.705 ;
        RECT 30.765 2.705 30.975 2.95 ;
        RECT 31.53 1.015 31.74 1.055 ;
        RECT 31.53 1.265 31.74 1.305 ;
        RECT 31.53 2.455 31.995 2.495 ;
        RECT 31.53 2.705 31.995 2.745 ;
        RECT 31.785 0.505 32.25 0.795 ;
        RECT 31.785 2.935 32.25 3.225 ;
        RECT 32.295 1.745 32.505 2.495 ;
        RECT 32.295 2.495 34.545 2.705 ;
        RECT 32.55 0.545 33.525 0.55 ;
        RECT 32.55 0.55 33.55 0.755 ;
        RECT 32.55 0.755 32.76 1.535 ;
        RECT 32.55 2.935 32.76 2.975 ;
        RECT 32.55 2.975 33.55 3.185 ;
        RECT 32.55 3.185 32.76 3.225 ;
        RECT 33.06 1.015 33.27 1.055 ;
        RECT 33.06 1.055 39.645 1.265 ;
        RECT 33.06 1.265 33.27 1.305 ;
        RECT 33.29 0.755 33.55 0.83 ;
        RECT 33.29 2.95 33.55 2.975 ;
        RECT 33.29 3.185 33.55 3.23 ;
        RECT 33.57 1.975 33.78 2.015 ;
        RECT 33.57 2.015 37.35 2.225 ;
        RECT 33.57 2.225 33.78 2.265 ;
        RECT 33.8 0.465 34.06 0.83 ;
        RECT 33.8 2.935 34.06 3.3 ;
        RECT 34.31 0.55 34.57 0.83 ;
        RECT 34.31 2.95 34.57 3.23 ;
        RECT 34.335 0.545 34.545 0.55 ;
        RECT 34.335 0.83 34.545 1.055 ;
        RECT 34.335 2.705 34.545 2.95 ;
        RECT 34.845 2.455 35.055 2.495 ;
        RECT 34.845 2.495 35.565 2.705 ;
        RECT 34.845 2.705 35.055 2.745 ;
        RECT 34.845 2.935 35.055 2.975 ;
        RECT 34.845 2.975 35.565 3.185 ;
        RECT 34.845 3.185 35.055 3.225 ;
        RECT 35.355 2.455 35.565 2.495 ;
        RECT 35.355 2.705 35.565 2.745 ;
        RECT 35.355 2.935 35.565 2.975 ;
        RECT 35.355 3.185 35.565 3.225 ;
        RECT 36.12 2.225 36.33 2.95 ;
        RECT 36.12 2.95 36.61 3.185 ;
        RECT 36.35 0.465 36.61 0.83 ;
        RECT 36.35 3.185 36.61 3.23 ;
        RECT 37.14 1.975 37.35 2.015 ;
        RECT 37.14 2.225 37.35 2.265 ;
        RECT 37.395 0.505 37.86 0.795 ;
        RECT 37.395 2.935 37.605 2.975 ;
        RECT 37.395 2.975 38.115 3.185 ;
        RECT 37.395 3.185 37.605 3.225 ;
        RECT 37.905 1.975 38.115 2.015 ;
        RECT 37.905 2.015 38.88 2.225 ;
        RECT 37.905 2.225 38.115 2.265 ;
        RECT 37.905 2.495 39.135 2.705 ;
        RECT 37.905 2.705 38.115 2.975 ;
        RECT 38.415 2.935 38.625 2.975 ;
        RECT 38.415 2.975 39.16 3.185 ;
        RECT 38.415 3.185 38.625 3.225 ;
        RECT 38.67 1.495 38.88 2.015 ;
        RECT 38.9 0.465 39.16 0.83 ;
        RECT 38.9 2.95 39.16 2.975 ;
        RECT 38.9 3.185 39.16 3.23 ;
        RECT 38.925 2.455 39.135 2.495 ;
        RECT 38.925 2.705 39.135 2.745 ;
        RECT 39.41 0.55 39.67 0.83 ;
        RECT 39.41 2.95 39.67 3.23 ;
        RECT 39.435 0.545 39.645 0.55 ;
        RECT 39.435 0.83 39.645 1.055 ;
        RECT 39.435 1.265 39.645 2.95 ;
        RECT 39.92 0.55 40.18 0.83 ;
        RECT 39.92 2.95 40.18 3.23 ;
        RECT 39.945 0.545 40.155 0.55 ;
        RECT 39.945 0.83 40.155 2.265 ;
        RECT 39.945 2.495 40.665 2.705 ;
        RECT 39.945 2.705 40.155 2.95 ;
        RECT 40.455 0.505 40.665 2.495 ;
        RECT 40.455 2.705 40.665 2.975 ;
        RECT 40.455 2.975 41.685 3.185 ;
        RECT 40.965 2.455 41.43 2.705 ;
        RECT 40.965 2.705 41.175 2.745 ;
        RECT 41.22 1.495 41.43 2.455 ;
        RECT 41.475 2.935 41.685 2.975 ;
        RECT 41.475 3.185 41.685 3.225 ;
        RECT 43.005 0.505 43.215 1.495 ;
        RECT 43.005 1.495 43.47 1.745 ;
        RECT 43.005 1.975 43.215 2.015 ;
        RECT 43.005 2.015 44.745 2.225 ;
        RECT 43.005 2.225 43.215 2.265 ;
        RECT 43.005 2.935 43.47 3.185 ;
        RECT 43.005 3.185 43.215 3.225 ;
        RECT 43.26 1.745 43.47 1.785 ;
        RECT 43.26 2.455 43.47 2.935 ;
        RECT 44.51 0.55 44.77 0.83 ;
        RECT 44.51 2.73 44.77 3.23 ;
        RECT 44.535 0.545 44.745 0.55 ;
        RECT 44.535 0.83 44.745 2.015 ;
        RECT 44.535 2.225 44.745 2.73 ;
        RECT 45.045 1.055 45.51 1.265 ;
        RECT 45.045 1.265 45.255 2.495 ;
        RECT 45.045 2.495 45.765 2.705 ;
        RECT 45.3 0.545 46.275 0.55 ;
        RECT 45.3 0.55 46.3 0.755 ;
        RECT 45.3 0.755 45.51 1.055 ;
        RECT 45.3 2.935 45.765 3.225 ;
        RECT 45.555 2.455 45.765 2.495 ;
        RECT 45.555 2.705 45.765 2.745 ;
        RECT 45.81 1.015 46.02 1.055 ;
        RECT 45.81 1.055 46.785 1.265 ;
        RECT 45.81 1.265 46.02 1.305 ;
        RECT 46.04 0.755 46.3 0.83 ;
        RECT 46.04 2.95 46.3 3.23 ;
        RECT 46.065 2.495 46.53 2.705 ;
        RECT 46.065 2.705 46.275 2.95 ;
        RECT 46.32 2.015 48.06 2.225 ;
        RECT 46.32 2.225 46.53 2.495 ;
        RECT 46.55 0.55 46.81 0.83 ;
        RECT 46.55 2.935 46.81 3.3 ;
        RECT 46.575 0.545 46.785 0.55 ;
        RECT 46.575 0.83 46.785 1.055 ;
        RECT 47.06 0.55 48.06 0.755 ;
        RECT 47.06 0.755 47.32 0.83 ;
        RECT 47.06 2.95 47.32 3.23 ;
        RECT 47.085 0.545 48.06 0.55 ;
        RECT 47.085 2.455 47.295 2.495 ;
        RECT 47.085 2.495 47.805 2.705 ;
        RECT 47.085 2.705 47.295 2.95 ;
        RECT 47.34 1.015 47.55 1.785 ;
        RECT 47.595 2.455 47.805 2.495 ;
        RECT 47.595 2.705 47.805 2.745 ;
        RECT 47.85 0.755 48.06 2.015 ;
        RECT 47.85 2.225 48.06 2.265 ;
        RECT 47.85 2.935 48.315 3.225 ;
        RECT 48.36 1.015 48.57 1.055 ;
        RECT 48.36 1.055 49.335 1.265 ;
        RECT 48.36 1.265 48.57 1.305 ;
        RECT 48.87 1.975 49.08 2.495 ;
        RECT 48.87 2.495 50.355 2.705 ;
        RECT 49.1 0.55 49.36 0.83 ;
        RECT 49.1 2.935 49.36 3.3 ;
        RECT 49.125 0.545 49.335 0.55 ;
        RECT 49.125 0.83 49.335 1.055 ;
        RECT 49.635 2.935 50.355 3.225 ;
        RECT 50.145 2.015 51.885 2.225 ;
        RECT 50.145 2.225 50.355 2.495 ;
        RECT 50.4 1.495 50.61 1.535 ;
        RECT 50.4 1.535 51.12 1.745 ;
        RECT 50.4 1.745 50.61 1.785 ;
        RECT 50.91 1.055 51.375 1.265 ;
        RECT 50.91 1.265 51.12 1.535 ;
        RECT 51.14 0.55 51.4 0.83 ;
        RECT 51.14 2.935 51.4 3.3 ;
        RECT 51.165 0.545 51.375 0.55 ;
        RECT 51.165 0.83 51.375 1.055 ;
        RECT 51.675 1.535 52.14 1.785 ;
        RECT 51.675 1.785 51.885 2.015 ;
        RECT 51.93 1.495 52.14 1.535 ;
        RECT 52.95 1.015 53.16 1.535 ;
        RECT 52.95 1.535 54.18 1.745 ;
        RECT 52.95 1.975 53.415 2.265 ;
        RECT 53.69 0.55 54.18 0.83 ;
        RECT 53.69 2.95 53.95 3.23 ;
        RECT 53.715 0.545 54.18 0.55 ;
        RECT 53.715 1.745 54.18 1.785 ;
        RECT 53.715 1.785 53.925 2.95 ;
        RECT 53.97 0.83 54.18 1.535 ;
        RECT 54.225 1.975 54.69 2.225 ;
        RECT 54.225 2.225 54.435 3.225 ;
        RECT 54.48 1.495 54.69 1.975 ;
        RECT 55.5 1.055 55.965 1.265 ;
        RECT 55.5 1.265 55.71 1.785 ;
        RECT 55.73 0.55 55.99 0.83 ;
        RECT 55.73 2.935 55.99 3.3 ;
        RECT 55.755 0.545 55.965 0.55 ;
        RECT 55.755 0.83 55.965 1.055 ;
        RECT 57.285 1.535 57.75 1.785 ;
        RECT 57.285 1.785 57.495 2.265 ;
        RECT 57.54 1.015 57.75 1.055 ;
        RECT 57.54 1.055 58.26 1.265 ;
        RECT 57.54 1.265 57.75 1.305 ;
        RECT 57.54 1.495 57.75 1.535 ;
        RECT 57.77 0.55 58.77 0.755 ;
        RECT 57.77 0.755 58.03 0.83 ;
        RECT 57.77 2.73 58.03 3.23 ;
        RECT 57.795 0.505 58.005 0.545 ;
        RECT 57.795 0.545 58.77 0.55 ;
        RECT 57.795 2.455 58.005 2.73 ;
        RECT 58.05 1.265 58.26 1.535 ;
        RECT 58.05 1.535 60.045 1.745 ;
        RECT 58.05 1.975 58.515 2.265 ;
        RECT 58.305 1.745 58.515 1.975 ;
        RECT 58.305 2.265 58.515 2.975 ;
        RECT 58.305 2.975 59.025 3.185 ;
        RECT 58.56 0.755 58.77 1.305 ;
        RECT 58.815 2.015 59.28 2.265 ;
        RECT 58.815 2.265 59.025 2.745 ;
        RECT 58.815 2.935 59.025 2.975 ;
        RECT 58.815 3.185 59.025 3.225 ;
        RECT 59.07 1.015 59.535 1.265 ;
        RECT 59.07 1.265 59.28 1.305 ;
        RECT 59.07 1.975 59.28 2.015 ;
        RECT 59.3 0.55 59.56 0.83 ;
        RECT 59.3 2.95 59.56 3.23 ;
        RECT 59.325 0.545 59.535 0.55 ;
        RECT 59.325 0.83 59.535 1.015 ;
        RECT 59.325 2.495 60.555 2.705 ;
        RECT 59.325 2.705 59.535 2.95 ;
        RECT 59.81 0.55 60.07 0.83 ;
        RECT 59.81 2.935 60.07 3.3 ;
        RECT 59.835 0.545 60.045 0.55 ;
        RECT 59.835 0.83 60.045 1.535 ;
        RECT 60.32 0.55 60.58 0.83 ;
        RECT 60.32 2.95 60.58 2.975 ;
        RECT 60.32 2.975 61.065 3.185 ;
        RECT 60.32 3.185 60.58 3.23 ;
        RECT 60.345 0.545 60.555 0.55 ;
        RECT 60.345 0.83 60.555 1.055 ;
        RECT 60.345 1.055 62.34 1.265 ;
        RECT 60.345 1.265 60.555 2.495 ;
        RECT 60.345 2.935 60.555 2.95 ;
        RECT 60.855 2.495 64.635 2.705 ;
        RECT 60.855 2.705 61.065 2.975 ;
        RECT 61.11 1.495 61.32 2.015 ;
        RECT 61.11 2.015 62.85 2.225 ;
        RECT 62.13 1.265 62.34 1.535 ;
        RECT 62.13 1.535 66.675 1.745 ;
        RECT 62.36 0.55 62.85 0.83 ;
        RECT 62.36 2.935 62.62 3.3 ;
        RECT 62.385 0.545 62.85 0.55 ;
        RECT 62.385 1.975 62.85 2.015 ;
        RECT 62.385 2.225 62.85 2.265 ;
        RECT 62.64 0.83 62.85 1.305 ;
        RECT 63.15 0.545 64.125 0.55 ;
        RECT 63.15 0.55 64.15 0.755 ;
        RECT 63.15 0.755 63.36 1.305 ;
        RECT 63.89 0.755 64.15 0.83 ;
        RECT 64.4 0.55 64.66 0.83 ;
        RECT 64.4 2.95 64.66 3.23 ;
        RECT 64.425 0.545 64.635 0.55 ;
        RECT 64.425 0.83 64.635 1.055 ;
        RECT 64.425 1.055 65.4 1.265 ;
        RECT 64.425 2.015 65.4 2.225 ;
        RECT 64.425 2.225 64.635 2.495 ;
        RECT 64.425 2.705 64.635 2.95 ;
        RECT 64.91 0.55 65.91 0.755 ;
        RECT 64.91 0.755 65.17 0.83 ;
        RECT 64.935 0.545 65.91 0.55 ;
        RECT 65.19 1.015 65.4 1.055 ;
        RECT 65.19 1.265 65.4 1.305 ;
        RECT 65.19 1.975 65.4 2.015 ;
        RECT 65.19 2.225 65.4 2.265 ;
        RECT 65.7 0.755 65.91 1.305 ;
        RECT 65.7 2.455 65.91 2.495 ;
        RECT 65.7 2.495 67.185 2.705 ;
        RECT 65.7 2.705 65.91 2.745 ;
        RECT 66.465 1.745 66.675 2.265 ;
        RECT 66.95 0.55 67.44 0.83 ;
        RECT 66.95 2.95 67.21 3.23 ;
        RECT 66.975 0.545 67.44 0.55 ;
        RECT 66.975 1.535 67.44 1.785 ;
        RECT 66.975 1.785 67.185 2.495 ;
        RECT 66.975 2.705 67.185 2.95 ;
        RECT 67.23 0.83 67.44 1.535 ;
        RECT 68.505 1.975 68.715 2.015 ;
        RECT 68.505 2.015 69.225 2.225 ;
        RECT 68.505 2.225 68.715 2.265 ;
        RECT 68.99 0.55 69.25 0.83 ;
        RECT 68.99 2.95 69.25 3.23 ;
        RECT 69.015 0.545 69.225 0.55 ;
        RECT 69.015 0.83 69.225 2.015 ;
        RECT 69.015 2.225 69.225 2.95 ;
    LAYER Metal2 ;
        RECT 1.655 2 3.985 2.24 ;
        RECT 7.775 2 8.065 2.24 ;
        RECT 7.775 2.48 8.065 2.72 ;
        RECT 7.775 2.96 8.065 3.2 ;
        RECT 7.8 2.24 8.04 2.48 ;
        RECT 7.8 2.72 8.04 2.96 ;
        RECT 9.815 2.48 11.635 2.72 ;
        RECT 9.815 2.96 10.105 3.2 ;
        RECT 9.84 2.72 10.08 2.96 ;
        RECT 10.325 2.96 11.635 3.2 ;
        RECT 12.365 0.53 27.445 0.77 ;
        RECT 12.365 2.48 13.165 2.72 ;
        RECT 12.875 2 13.165 2.24 ;
        RECT 12.9 2.24 13.14 2.48 ;
        RECT 14.405 2.96 16.225 3.2 ;
        RECT 15.935 2 17.245 2.24 ;
        RECT 18.995 2.96 20.305 3.2 ;
        RECT 20.525 2.48 22.855 2.72 ;
        RECT 20.525 2.96 20.815 3.2 ;
        RECT 20.55 2.72 20.79 2.96 ;
        RECT 21.035 2.96 22.345 3.2 ;
        RECT 23.075 2.48 24.895 2.72 ;
        RECT 23.585 2.96 24.895 3.2 ;
        RECT 27.155 2.48 29.485 2.72 ;
        RECT 27.665 2 28.975 2.24 ;
        RECT 28.175 0.53 29.485 0.77 ;
        RECT 28.175 2.96 29.485 3.2 ;
        RECT 31.745 0.53 34.075 0.77 ;
        RECT 31.745 2.48 35.095 2.72 ;
        RECT 31.745 2.96 35.095 3.2 ;
        RECT 35.315 2 38.155 2.24 ;
        RECT 35.315 2.48 35.605 2.72 ;
        RECT 35.315 2.96 37.645 3.2 ;
        RECT 35.34 2.24 35.58 2.48 ;
        RECT 36.335 0.53 37.645 0.77 ;
        RECT 38.375 2 43.255 2.24 ;
        RECT 38.375 2.48 38.665 2.72 ;
        RECT 38.375 2.96 38.665 3.2 ;
        RECT 38.4 2.24 38.64 2.48 ;
        RECT 38.4 2.72 38.64 2.96 ;
        RECT 38.885 0.53 40.705 0.77 ;
        RECT 38.885 2.48 41.215 2.72 ;
        RECT 41.435 2.96 43.255 3.2 ;
        RECT 42.965 0.53 58.045 0.77 ;
        RECT 45.515 2.48 47.335 2.72 ;
        RECT 45.515 2.96 46.825 3.2 ;
        RECT 47.555 2.48 49.885 2.72 ;
        RECT 48.065 2.96 49.375 3.2 ;
        RECT 49.595 2.96 49.885 3.2 ;
        RECT 49.62 2.72 49.86 2.96 ;
        RECT 50.105 2.96 51.415 3.2 ;
        RECT 53.165 2 54.475 2.24 ;
        RECT 54.185 2.96 56.005 3.2 ;
        RECT 57.245 2 57.535 2.24 ;
        RECT 57.245 2.48 58.045 2.72 ;
        RECT 57.27 2.24 57.51 2.48 ;
        RECT 58.775 2.48 60.595 2.72 ;
        RECT 58.775 2.96 60.085 3.2 ;
        RECT 60.305 2.96 60.595 3.2 ;
        RECT 60.33 2.72 60.57 2.96 ;
        RECT 62.345 2 62.635 2.24 ;
        RECT 62.345 2.48 62.635 2.72 ;
        RECT 62.345 2.96 62.635 3.2 ;
        RECT 62.37 2.24 62.61 2.48 ;
        RECT 62.37 2.72 62.61 2.96 ;
        RECT 66.425 2 68.755 2.24 ;
    LAYER Via1 ;
        RECT 0.685 2.505 0.875 2.695 ;
        RECT 0.685 2.985 0.875 3.175 ;
        RECT 1.705 2.025 1.895 2.215 ;
        RECT 1.705 2.505 1.895 2.695 ;
        RECT 1.96 1.065 2.15 1.255 ;
        RECT 2.215 2.985 2.405 3.175 ;
        RECT 3.49 1.065 3.68 1.255 ;
        RECT 3.745 2.025 3.935 2.215 ;
        RECT 4.255 2.025 4.445 2.215 ;
        RECT 4.255 2.985 4.445 3.175 ;
        RECT 4.765 2.985 4.955 3.175 ;
        RECT 5.275 2.505 5.465 2.695 ;
        RECT 6.295 2.025 6.485 2.215 ;
        RECT 6.295 2.985 6.485 3.175 ;
        RECT 6.55 1.065 6.74 1.255 ;
        RECT 7.825 2.025 8.015 2.215 ;
        RECT 7.825 2.985 8.015 3.175 ;
        RECT 8.59 1.545 8.78 1.735 ;
        RECT 9.865 2.985 10.055 3.175 ;
        RECT 10.375 2.025 10.565 2.215 ;
        RECT 10.375 2.985 10.565 3.175 ;
        RECT 11.395 2.505 11.585 2.695 ;
        RECT 11.395 2.985 11.585 3.175 ;
        RECT 12.415 0.555 12.605 0.745 ;
        RECT 12.415 2.505 12.605 2.695 ;
        RECT 12.925 2.025 13.115 2.215 ;
        RECT 14.455 2.025 14.645 2.215 ;
        RECT 14.455 2.985 14.645 3.175 ;
        RECT 15.475 2.505 15.665 2.695 ;
        RECT 15.73 1.065 15.92 1.255 ;
        RECT 15.985 2.025 16.175 2.215 ;
        RECT 15.985 2.985 16.175 3.175 ;
        RECT 16.75 1.065 16.94 1.255 ;
        RECT 17.005 2.025 17.195 2.215 ;
        RECT 18.535 2.985 18.725 3.175 ;
        RECT 19.045 2.985 19.235 3.175 ;
        RECT 19.81 1.065 20 1.255 ;
        RECT 20.065 2.985 20.255 3.175 ;
        RECT 20.575 2.025 20.765 2.215 ;
        RECT 20.575 2.985 20.765 3.175 ;
        RECT 21.085 2.985 21.275 3.175 ;
        RECT 21.34 1.545 21.53 1.735 ;
        RECT 21.85 1.545 22.04 1.735 ;
        RECT 22.105 2.985 22.295 3.175 ;
        RECT 22.615 2.505 22.805 2.695 ;
        RECT 23.125 2.505 23.315 2.695 ;
        RECT 23.635 2.985 23.825 3.175 ;
        RECT 23.89 1.545 24.08 1.735 ;
        RECT 24.655 2.505 24.845 2.695 ;
        RECT 24.655 2.985 24.845 3.175 ;
        RECT 27.205 0.555 27.395 0.745 ;
        RECT 27.205 2.505 27.395 2.695 ;
        RECT 27.715 2.025 27.905 2.215 ;
        RECT 28.225 0.555 28.415 0.745 ;
        RECT 28.225 2.985 28.415 3.175 ;
        RECT 28.735 2.025 28.925 2.215 ;
        RECT 29.245 0.555 29.435 0.745 ;
        RECT 29.245 2.505 29.435 2.695 ;
        RECT 29.245 2.985 29.435 3.175 ;
        RECT 31.795 0.555 31.985 0.745 ;
        RECT 31.795 2.025 31.985 2.215 ;
        RECT 31.795 2.505 31.985 2.695 ;
        RECT 31.795 2.985 31.985 3.175 ;
        RECT 32.815 2.025 33.005 2.215 ;
        RECT 33.835 0.555 34.025 0.745 ;
        RECT 33.835 2.985 34.025 3.175 ;
        RECT 34.855 2.505 35.045 2.695 ;
        RECT 34.855 2.985 35.045 3.175 ;
        RECT 35.365 2.505 35.555 2.695 ;
        RECT 35.365 2.985 35.555 3.175 ;
        RECT 36.385 0.555 36.575 0.745 ;
        RECT 37.405 0.555 37.595 0.745 ;
        RECT 37.405 2.985 37.595 3.175 ;
        RECT 37.915 2.025 38.105 2.215 ;
        RECT 38.425 2.985 38.615 3.175 ;
        RECT 38.935 0.555 39.125 0.745 ;
        RECT 38.935 2.505 39.125 2.695 ;
        RECT 39.955 2.025 40.145 2.215 ;
        RECT 40.465 0.555 40.655 0.745 ;
        RECT 40.975 2.505 41.165 2.695 ;
        RECT 41.485 2.985 41.675 3.175 ;
        RECT 43.015 0.555 43.205 0.745 ;
        RECT 43.015 2.025 43.205 2.215 ;
        RECT 43.015 2.985 43.205 3.175 ;
        RECT 45.565 2.505 45.755 2.695 ;
        RECT 45.565 2.985 45.755 3.175 ;
        RECT 46.33 1.545 46.52 1.735 ;
        RECT 46.585 2.985 46.775 3.175 ;
        RECT 47.095 2.505 47.285 2.695 ;
        RECT 47.605 2.505 47.795 2.695 ;
        RECT 48.115 2.985 48.305 3.175 ;
        RECT 48.37 1.545 48.56 1.735 ;
        RECT 48.88 1.545 49.07 1.735 ;
        RECT 49.135 2.985 49.325 3.175 ;
        RECT 49.645 2.025 49.835 2.215 ;
        RECT 49.645 2.985 49.835 3.175 ;
        RECT 50.155 2.985 50.345 3.175 ;
        RECT 50.41 1.065 50.6 1.255 ;
        RECT 51.175 2.985 51.365 3.175 ;
        RECT 51.685 2.985 51.875 3.175 ;
        RECT 53.215 2.025 53.405 2.215 ;
        RECT 53.47 1.065 53.66 1.255 ;
        RECT 54.235 2.025 54.425 2.215 ;
        RECT 54.235 2.985 54.425 3.175 ;
        RECT 54.49 1.065 54.68 1.255 ;
        RECT 54.745 2.505 54.935 2.695 ;
        RECT 55.765 2.025 55.955 2.215 ;
        RECT 55.765 2.985 55.955 3.175 ;
        RECT 57.295 2.025 57.485 2.215 ;
        RECT 57.805 0.555 57.995 0.745 ;
        RECT 57.805 2.505 57.995 2.695 ;
        RECT 58.825 2.505 59.015 2.695 ;
        RECT 58.825 2.985 59.015 3.175 ;
        RECT 59.845 2.025 60.035 2.215 ;
        RECT 59.845 2.985 60.035 3.175 ;
        RECT 60.355 2.985 60.545 3.175 ;
        RECT 61.63 1.545 61.82 1.735 ;
        RECT 62.395 2.025 62.585 2.215 ;
        RECT 62.395 2.985 62.585 3.175 ;
        RECT 63.67 1.065 63.86 1.255 ;
        RECT 63.925 2.025 64.115 2.215 ;
        RECT 63.925 2.985 64.115 3.175 ;
        RECT 64.945 2.505 65.135 2.695 ;
        RECT 65.455 2.985 65.645 3.175 ;
        RECT 65.965 2.025 66.155 2.215 ;
        RECT 65.965 2.985 66.155 3.175 ;
        RECT 66.475 2.025 66.665 2.215 ;
        RECT 66.73 1.065 66.92 1.255 ;
        RECT 68.005 2.985 68.195 3.175 ;
        RECT 68.26 1.065 68.45 1.255 ;
        RECT 68.515 2.025 68.705 2.215 ;
        RECT 68.515 2.505 68.705 2.695 ;
        RECT 69.535 2.505 69.725 2.695 ;
        RECT 69.535 2.985 69.725 3.175 ;
  END
END ucf_lut4_1

END LIBRARY
