VERSION 5.7 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR "/" ;

MACRO ucf_cfglat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ucf_cfglat_1 0 0 ;
  SIZE 6.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.95 1.495 2.16 2.265 ;
    END
  END D
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.93 1.015 1.14 1.055 ;
        RECT 0.93 1.055 2.925 1.265 ;
        RECT 0.93 1.265 1.14 2.265 ;
        RECT 2.46 1.015 2.67 1.055 ;
        RECT 2.46 1.265 2.925 1.305 ;
        RECT 2.715 1.305 2.925 1.535 ;
        RECT 2.715 1.535 3.18 1.745 ;
        RECT 2.97 1.745 3.18 2.265 ;
    END
  END EN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.75 0.55 6.24 0.83 ;
        RECT 5.75 2.73 6.01 3.23 ;
        RECT 5.775 0.545 6.24 0.55 ;
        RECT 5.775 1.535 6.24 1.745 ;
        RECT 5.775 1.745 5.985 2.73 ;
        RECT 6.03 0.83 6.24 1.535 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
        RECT 0.65 2.95 0.91 3.56 ;
        RECT 1.67 2.95 1.93 3.56 ;
        RECT 3.71 2.95 3.97 3.56 ;
        RECT 4.73 2.95 4.99 3.56 ;
        RECT 6.26 2.73 6.52 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 0.65 0.22 0.91 0.83 ;
        RECT 1.67 0.22 1.93 0.83 ;
        RECT 3.71 0.22 3.97 0.83 ;
        RECT 5.24 0.22 5.5 0.83 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.14 0.55 0.4 0.83 ;
        RECT 0.14 2.95 0.4 3.23 ;
        RECT 0.165 0.545 0.375 0.55 ;
        RECT 0.165 0.83 0.375 2.495 ;
        RECT 0.165 2.495 2.67 2.705 ;
        RECT 0.165 2.705 0.375 2.95 ;
        RECT 2.46 2.455 2.67 2.495 ;
        RECT 2.46 2.705 2.67 2.745 ;
        RECT 2.69 0.55 3.435 0.755 ;
        RECT 2.69 0.755 2.95 0.83 ;
        RECT 2.69 2.95 3.18 3.185 ;
        RECT 2.69 3.185 2.95 3.23 ;
        RECT 2.715 0.545 3.435 0.55 ;
        RECT 2.97 2.495 3.69 2.705 ;
        RECT 2.97 2.705 3.18 2.95 ;
        RECT 3.225 0.755 3.435 1.055 ;
        RECT 3.225 1.055 3.69 1.265 ;
        RECT 3.48 1.265 3.69 1.535 ;
        RECT 3.48 1.535 5.22 1.745 ;
        RECT 3.48 1.745 3.69 2.495 ;
        RECT 3.99 1.015 4.2 1.055 ;
        RECT 3.99 1.055 4.71 1.265 ;
        RECT 3.99 1.265 4.2 1.305 ;
        RECT 3.99 2.455 4.2 2.495 ;
        RECT 3.99 2.495 5.475 2.705 ;
        RECT 3.99 2.705 4.2 2.745 ;
        RECT 4.5 0.545 4.965 0.55 ;
        RECT 4.5 0.55 4.99 0.83 ;
        RECT 4.5 0.83 4.71 1.055 ;
        RECT 4.5 1.265 4.71 1.305 ;
        RECT 4.5 1.975 4.71 2.495 ;
        RECT 5.01 1.015 5.22 1.055 ;
        RECT 5.01 1.055 5.73 1.265 ;
        RECT 5.01 1.265 5.22 1.535 ;
        RECT 5.01 1.745 5.22 2.265 ;
        RECT 5.24 2.95 5.5 3.23 ;
        RECT 5.265 2.705 5.475 2.95 ;
        RECT 5.52 1.015 5.73 1.055 ;
        RECT 5.52 1.265 5.73 1.305 ;
  END
END ucf_cfglat_1

MACRO ucf_rbuf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ucf_rbuf_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.42 1.015 0.63 2.265 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
        RECT 0.14 2.73 0.4 3.56 ;
        RECT 1.67 2.25 1.93 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.14 0.22 0.4 0.83 ;
        RECT 1.67 0.22 1.93 1.15 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.18 2.25 2.44 3.23 ;
        RECT 2.205 1.975 2.415 2.25 ;
    END
  END X
  OBS
    LAYER Metal1 ;
        RECT 0.65 0.55 1.14 0.83 ;
        RECT 0.65 2.73 0.91 3.23 ;
        RECT 0.675 0.545 1.14 0.55 ;
        RECT 0.675 2.495 1.14 2.705 ;
        RECT 0.675 2.705 0.91 2.73 ;
        RECT 0.93 0.83 1.14 1.535 ;
        RECT 0.93 1.535 2.16 1.745 ;
        RECT 0.93 1.745 1.14 2.495 ;
        RECT 1.95 1.495 2.16 1.535 ;
        RECT 1.95 1.745 2.16 1.785 ;
        RECT 2.18 0.55 2.44 1.15 ;
        RECT 2.205 0.545 2.415 0.55 ;
        RECT 2.205 1.15 2.415 1.305 ;
    LAYER Metal2 ;
        RECT 2.165 1.04 2.455 1.28 ;
        RECT 2.165 1.52 2.455 1.76 ;
        RECT 2.165 2 2.455 2.24 ;
        RECT 2.19 1.28 2.43 1.52 ;
        RECT 2.19 1.76 2.43 2 ;
    LAYER Via1 ;
        RECT 2.215 1.065 2.405 1.255 ;
        RECT 2.215 2.025 2.405 2.215 ;
  END
END ucf_rbuf_1

MACRO ucf_rbuf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ucf_rbuf_4 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.165 1.535 0.63 1.745 ;
        RECT 0.42 1.495 0.63 1.535 ;
        RECT 0.42 1.745 0.63 1.785 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.14 2.25 0.4 3.56 ;
        RECT 2.18 2.25 2.44 3.56 ;
        RECT 3.2 2.25 3.46 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.14 0.22 0.4 1.15 ;
        RECT 2.18 0.22 2.44 1.15 ;
        RECT 3.2 0.22 3.46 1.15 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.69 0.55 2.95 1.15 ;
        RECT 2.69 2.25 2.95 3.23 ;
        RECT 2.715 0.545 2.925 0.55 ;
        RECT 2.715 1.15 2.925 1.535 ;
        RECT 2.715 1.535 3.945 1.745 ;
        RECT 2.715 1.745 2.925 2.25 ;
        RECT 3.71 0.55 3.97 1.15 ;
        RECT 3.71 2.25 3.97 3.23 ;
        RECT 3.735 0.545 3.945 0.55 ;
        RECT 3.735 1.15 3.945 1.535 ;
        RECT 3.735 1.745 3.945 2.25 ;
    END
  END X
  OBS
    LAYER Metal1 ;
        RECT 0.65 0.55 0.91 1.055 ;
        RECT 0.65 1.055 1.14 1.15 ;
        RECT 0.65 2.25 0.91 3.23 ;
        RECT 0.675 0.545 0.885 0.55 ;
        RECT 0.675 1.15 1.14 1.265 ;
        RECT 0.675 2.015 1.14 2.225 ;
        RECT 0.675 2.225 0.91 2.25 ;
        RECT 0.93 1.265 1.14 1.535 ;
        RECT 0.93 1.535 2.16 1.745 ;
        RECT 0.93 1.745 1.14 2.015 ;
        RECT 1.67 0.55 1.93 1.15 ;
        RECT 1.67 2.25 1.93 3.23 ;
        RECT 1.695 0.545 1.905 0.55 ;
        RECT 1.695 1.15 1.905 1.305 ;
        RECT 1.695 1.975 1.905 2.25 ;
        RECT 1.95 1.495 2.16 1.535 ;
        RECT 1.95 1.745 2.16 1.785 ;
    LAYER Metal2 ;
        RECT 1.655 1.04 2.965 1.28 ;
        RECT 1.655 1.52 1.945 1.76 ;
        RECT 1.655 2 1.945 2.24 ;
        RECT 1.68 1.28 1.92 1.52 ;
        RECT 1.68 1.76 1.92 2 ;
    LAYER Via1 ;
        RECT 1.705 1.065 1.895 1.255 ;
        RECT 1.705 2.025 1.895 2.215 ;
        RECT 2.725 1.065 2.915 1.255 ;
  END
END ucf_rbuf_4

MACRO ucf_rmux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ucf_rmux2_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.695 1.495 1.905 2.745 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.97 1.975 3.18 2.015 ;
        RECT 2.97 2.015 3.435 2.265 ;
        RECT 3.225 2.265 3.435 3.225 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.93 1.015 1.14 1.055 ;
        RECT 0.93 1.055 2.67 1.265 ;
        RECT 0.93 1.265 1.14 2.265 ;
        RECT 2.46 1.015 2.67 1.055 ;
        RECT 2.46 1.265 2.67 1.305 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 0.65 2.95 0.91 3.56 ;
        RECT 3.71 2.73 3.97 3.56 ;
        RECT 5.24 2.25 5.5 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0.65 0.22 0.91 0.83 ;
        RECT 3.71 0.22 3.97 0.83 ;
        RECT 5.24 0.22 5.5 1.15 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.73 2.25 4.99 3.23 ;
        RECT 4.755 1.975 4.965 2.25 ;
    END
  END X
  OBS
    LAYER Metal1 ;
        RECT 0.14 0.55 0.4 0.83 ;
        RECT 0.14 2.95 0.4 3.23 ;
        RECT 0.165 0.545 0.375 0.55 ;
        RECT 0.165 0.83 0.375 2.495 ;
        RECT 0.165 2.495 1.14 2.705 ;
        RECT 0.165 2.705 0.375 2.95 ;
        RECT 0.93 2.455 1.14 2.495 ;
        RECT 0.93 2.705 1.14 2.745 ;
        RECT 1.67 0.465 1.93 0.83 ;
        RECT 1.67 2.935 1.93 3.3 ;
        RECT 2.18 0.465 2.44 0.83 ;
        RECT 2.18 2.95 2.44 3.23 ;
        RECT 2.205 1.495 2.415 1.535 ;
        RECT 2.205 1.535 3.945 1.745 ;
        RECT 2.205 1.745 2.415 2.95 ;
        RECT 2.69 0.55 3.18 0.83 ;
        RECT 2.69 2.95 2.95 3.23 ;
        RECT 2.715 0.545 3.18 0.55 ;
        RECT 2.715 2.455 2.925 2.95 ;
        RECT 2.97 0.83 3.18 1.305 ;
        RECT 3.735 1.055 4.2 1.305 ;
        RECT 3.735 1.305 3.945 1.535 ;
        RECT 3.735 1.745 3.945 1.975 ;
        RECT 3.735 1.975 4.2 2.225 ;
        RECT 3.99 1.015 4.2 1.055 ;
        RECT 3.99 2.225 4.2 2.265 ;
        RECT 4.22 0.465 4.48 0.83 ;
        RECT 4.22 2.73 4.48 3.23 ;
        RECT 4.245 1.495 4.455 1.535 ;
        RECT 4.245 1.535 5.22 1.745 ;
        RECT 4.245 1.745 4.455 1.785 ;
        RECT 4.245 2.455 4.455 2.73 ;
        RECT 4.73 0.55 4.99 1.15 ;
        RECT 4.755 0.545 4.965 0.55 ;
        RECT 4.755 1.15 4.965 1.305 ;
        RECT 5.01 1.495 5.22 1.535 ;
        RECT 5.01 1.745 5.22 1.785 ;
    LAYER Metal2 ;
        RECT 1.655 0.53 1.945 0.77 ;
        RECT 1.655 1.04 1.945 1.28 ;
        RECT 1.655 1.52 1.945 1.76 ;
        RECT 1.655 2.48 2.965 2.72 ;
        RECT 1.655 2.96 3.475 3.2 ;
        RECT 1.68 0.77 1.92 1.04 ;
        RECT 1.68 1.28 1.92 1.52 ;
        RECT 2.165 0.53 2.455 0.77 ;
        RECT 2.165 1.04 2.455 1.28 ;
        RECT 2.165 1.52 2.455 1.76 ;
        RECT 2.19 0.77 2.43 1.04 ;
        RECT 2.19 1.28 2.43 1.52 ;
        RECT 4.205 0.53 4.495 0.77 ;
        RECT 4.205 1.04 4.495 1.28 ;
        RECT 4.205 1.52 4.495 1.76 ;
        RECT 4.205 2 4.495 2.24 ;
        RECT 4.205 2.48 4.495 2.72 ;
        RECT 4.23 0.77 4.47 1.04 ;
        RECT 4.23 1.28 4.47 1.52 ;
        RECT 4.23 1.76 4.47 2 ;
        RECT 4.23 2.24 4.47 2.48 ;
        RECT 4.715 1.04 5.005 1.28 ;
        RECT 4.715 1.52 5.005 1.76 ;
        RECT 4.715 2 5.005 2.24 ;
        RECT 4.74 1.28 4.98 1.52 ;
        RECT 4.74 1.76 4.98 2 ;
    LAYER Via1 ;
        RECT 1.705 0.555 1.895 0.745 ;
        RECT 1.705 1.545 1.895 1.735 ;
        RECT 1.705 2.505 1.895 2.695 ;
        RECT 1.705 2.985 1.895 3.175 ;
        RECT 2.215 0.555 2.405 0.745 ;
        RECT 2.215 1.545 2.405 1.735 ;
        RECT 2.725 2.505 2.915 2.695 ;
        RECT 3.235 2.985 3.425 3.175 ;
        RECT 4.255 0.555 4.445 0.745 ;
        RECT 4.255 1.545 4.445 1.735 ;
        RECT 4.255 2.505 4.445 2.695 ;
        RECT 4.765 1.065 4.955 1.255 ;
        RECT 4.765 2.025 4.955 2.215 ;
  END
END ucf_rmux2_1

MACRO ucf_rmux4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ucf_rmux4_1 0 0 ;
  SIZE 11.52 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 0.55 0.4 0.83 ;
        RECT 0.165 0.545 0.375 0.55 ;
        RECT 0.165 0.83 0.375 2.745 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.16 0.55 1.42 0.83 ;
        RECT 1.185 0.545 1.395 0.55 ;
        RECT 1.185 0.83 1.395 1.305 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.73 2.935 4.99 3.3 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.225 2.935 3.435 2.975 ;
        RECT 3.225 2.975 3.97 3.185 ;
        RECT 3.225 3.185 3.435 3.225 ;
        RECT 3.71 2.95 3.97 2.975 ;
        RECT 3.71 3.185 3.97 3.23 ;
    END
  END A3
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.46 1.015 2.67 1.055 ;
        RECT 2.46 1.055 4.71 1.265 ;
        RECT 2.46 1.265 2.67 1.305 ;
        RECT 4.5 1.015 4.71 1.055 ;
        RECT 4.5 1.265 4.71 1.305 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.305 1.015 7.515 1.055 ;
        RECT 7.305 1.055 8.28 1.265 ;
        RECT 7.305 1.265 7.515 1.305 ;
        RECT 8.07 1.015 8.28 1.055 ;
        RECT 8.07 1.265 8.28 1.305 ;
    END
  END S1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 11.52 4 ;
        RECT 2.69 2.95 2.95 3.56 ;
        RECT 6.26 2.95 6.52 3.56 ;
        RECT 9.32 2.73 9.58 3.56 ;
        RECT 10.85 2.25 11.11 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.52 0.22 ;
        RECT 2.69 0.22 2.95 0.83 ;
        RECT 6.26 0.22 6.52 0.83 ;
        RECT 9.32 0.22 9.58 0.83 ;
        RECT 10.85 0.22 11.11 1.15 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.34 2.25 10.6 3.23 ;
        RECT 10.365 1.975 10.575 2.25 ;
    END
  END X
  OBS
    LAYER Metal1 ;
        RECT 0.14 2.935 0.4 3.3 ;
        RECT 0.65 0.55 0.91 0.83 ;
        RECT 0.65 2.95 0.91 3.23 ;
        RECT 0.675 0.545 0.885 0.55 ;
        RECT 0.675 0.83 0.885 2.015 ;
        RECT 0.675 2.015 8.535 2.225 ;
        RECT 0.675 2.225 0.885 2.95 ;
        RECT 1.16 2.95 1.42 3.23 ;
        RECT 1.185 2.455 1.395 2.95 ;
        RECT 1.44 1.495 1.65 1.535 ;
        RECT 1.44 1.535 2.415 1.745 ;
        RECT 1.44 1.745 1.65 1.785 ;
        RECT 1.695 2.455 1.905 3.225 ;
        RECT 1.95 0.545 2.415 0.55 ;
        RECT 1.95 0.55 2.44 0.83 ;
        RECT 1.95 0.83 2.16 1.495 ;
        RECT 1.95 1.495 2.415 1.535 ;
        RECT 2.18 2.95 2.44 3.23 ;
        RECT 2.205 1.745 2.415 1.785 ;
        RECT 2.205 2.455 2.415 2.495 ;
        RECT 2.205 2.495 3.69 2.705 ;
        RECT 2.205 2.705 2.415 2.95 ;
        RECT 3.225 1.495 3.435 1.535 ;
        RECT 3.225 1.535 4.965 1.745 ;
        RECT 3.225 1.745 3.435 1.785 ;
        RECT 3.48 2.455 3.69 2.495 ;
        RECT 3.48 2.705 3.69 2.745 ;
        RECT 3.71 0.465 3.97 0.83 ;
        RECT 4.22 0.465 4.48 0.83 ;
        RECT 4.22 2.95 4.48 3.23 ;
        RECT 4.245 2.455 4.455 2.495 ;
        RECT 4.245 2.495 7.26 2.705 ;
        RECT 4.245 2.705 4.455 2.95 ;
        RECT 4.73 0.465 4.99 0.83 ;
        RECT 4.755 1.495 4.965 1.535 ;
        RECT 4.755 1.745 4.965 1.785 ;
        RECT 5.265 0.545 5.985 0.55 ;
        RECT 5.265 0.55 6.01 0.755 ;
        RECT 5.265 0.755 5.475 1.785 ;
        RECT 5.265 2.935 5.475 2.975 ;
        RECT 5.265 2.975 6.01 3.185 ;
        RECT 5.265 3.185 5.475 3.225 ;
        RECT 5.75 0.755 6.01 0.83 ;
        RECT 5.75 2.95 6.01 2.975 ;
        RECT 5.75 3.185 6.01 3.23 ;
        RECT 5.775 1.015 6.24 1.305 ;
        RECT 6.03 1.305 6.24 1.785 ;
        RECT 6.54 1.055 7.005 1.265 ;
        RECT 6.54 1.265 6.75 2.015 ;
        RECT 6.795 0.545 7.515 0.55 ;
        RECT 6.795 0.55 7.54 0.755 ;
        RECT 6.795 0.755 7.005 1.055 ;
        RECT 7.05 1.495 7.26 1.535 ;
        RECT 7.05 1.535 8.79 1.745 ;
        RECT 7.05 1.745 7.26 1.785 ;
        RECT 7.05 2.455 7.26 2.495 ;
        RECT 7.05 2.705 7.26 2.95 ;
        RECT 7.05 2.95 7.54 3.185 ;
        RECT 7.28 0.755 7.54 0.83 ;
        RECT 7.28 3.185 7.54 3.23 ;
        RECT 7.56 2.455 8.025 2.745 ;
        RECT 7.79 0.465 8.05 0.83 ;
        RECT 7.79 2.935 8.05 3.3 ;
        RECT 8.3 0.55 8.79 0.83 ;
        RECT 8.3 2.95 8.56 3.23 ;
        RECT 8.325 0.545 8.79 0.55 ;
        RECT 8.325 2.225 8.535 2.95 ;
        RECT 8.58 0.83 8.79 1.535 ;
        RECT 8.835 2.015 9.81 2.225 ;
        RECT 8.835 2.225 9.045 3.225 ;
        RECT 9.345 1.015 9.81 1.305 ;
        RECT 9.345 1.305 9.555 1.975 ;
        RECT 9.345 1.975 9.81 2.015 ;
        RECT 9.6 2.225 9.81 2.265 ;
        RECT 9.83 0.465 10.09 0.83 ;
        RECT 9.83 2.73 10.09 3.23 ;
        RECT 9.855 1.495 10.065 1.535 ;
        RECT 9.855 1.535 10.83 1.745 ;
        RECT 9.855 1.745 10.065 1.785 ;
        RECT 9.855 2.455 10.065 2.73 ;
        RECT 10.34 0.55 10.6 1.15 ;
        RECT 10.365 0.545 10.575 0.55 ;
        RECT 10.365 1.15 10.575 1.305 ;
        RECT 10.62 1.495 10.83 1.535 ;
        RECT 10.62 1.745 10.83 1.785 ;
    LAYER Metal2 ;
        RECT 0.125 2.48 1.435 2.72 ;
        RECT 0.125 2.96 1.945 3.2 ;
        RECT 1.145 1.04 1.435 1.28 ;
        RECT 1.145 1.52 1.435 1.76 ;
        RECT 1.145 2 1.945 2.24 ;
        RECT 1.17 1.28 1.41 1.52 ;
        RECT 1.17 1.76 1.41 2 ;
        RECT 1.655 2.48 1.945 2.72 ;
        RECT 1.68 2.24 1.92 2.48 ;
        RECT 2.165 1.52 2.455 1.76 ;
        RECT 2.165 2 2.455 2.24 ;
        RECT 2.165 2.48 2.455 2.72 ;
        RECT 2.19 1.76 2.43 2 ;
        RECT 2.19 2.24 2.43 2.48 ;
        RECT 3.185 1.52 3.475 1.76 ;
        RECT 3.185 2 3.475 2.24 ;
        RECT 3.185 2.48 3.475 2.72 ;
        RECT 3.185 2.96 3.475 3.2 ;
        RECT 3.21 1.76 3.45 2 ;
        RECT 3.21 2.24 3.45 2.48 ;
        RECT 3.21 2.72 3.45 2.96 ;
        RECT 3.695 0.53 3.985 0.77 ;
        RECT 3.695 1.04 3.985 1.28 ;
        RECT 3.695 1.52 3.985 1.76 ;
        RECT 3.695 2 3.985 2.24 ;
        RECT 3.695 2.48 3.985 2.72 ;
        RECT 3.695 2.96 5.005 3.2 ;
        RECT 3.72 0.77 3.96 1.04 ;
        RECT 3.72 1.28 3.96 1.52 ;
        RECT 3.72 1.76 3.96 2 ;
        RECT 3.72 2.24 3.96 2.48 ;
        RECT 3.72 2.72 3.96 2.96 ;
        RECT 4.205 0.53 4.495 0.77 ;
        RECT 4.205 1.04 4.495 1.28 ;
        RECT 4.205 1.52 4.495 1.76 ;
        RECT 4.205 2 4.495 2.24 ;
        RECT 4.205 2.48 4.495 2.72 ;
        RECT 4.23 0.77 4.47 1.04 ;
        RECT 4.23 1.28 4.47 1.52 ;
        RECT 4.23 1.76 4.47 2 ;
        RECT 4.23 2.24 4.47 2.48 ;
        RECT 4.715 0.53 5.005 0.77 ;
        RECT 4.715 1.04 5.005 1.28 ;
        RECT 4.715 1.52 5.005 1.76 ;
        RECT 4.74 0.77 4.98 1.04 ;
        RECT 4.74 1.28 4.98 1.52 ;
        RECT 5.225 1.52 5.515 1.76 ;
        RECT 5.225 2 5.515 2.24 ;
        RECT 5.225 2.48 8.065 2.72 ;
        RECT 5.225 2.96 5.515 3.2 ;
        RECT 5.25 1.76 5.49 2 ;
        RECT 5.25 2.24 5.49 2.48 ;
        RECT 5.25 2.72 5.49 2.96 ;
        RECT 5.735 1.04 7.555 1.28 ;
        RECT 7.775 0.53 8.065 0.77 ;
        RECT 7.775 1.04 9.595 1.28 ;
        RECT 7.775 2.96 9.085 3.2 ;
        RECT 7.8 0.77 8.04 1.04 ;
        RECT 9.815 0.53 10.105 0.77 ;
        RECT 9.815 1.04 10.105 1.28 ;
        RECT 9.815 1.52 10.105 1.76 ;
        RECT 9.815 2 10.105 2.24 ;
        RECT 9.815 2.48 10.105 2.72 ;
        RECT 9.84 0.77 10.08 1.04 ;
        RECT 9.84 1.28 10.08 1.52 ;
        RECT 9.84 1.76 10.08 2 ;
        RECT 9.84 2.24 10.08 2.48 ;
        RECT 10.325 1.04 10.615 1.28 ;
        RECT 10.325 1.52 10.615 1.76 ;
        RECT 10.325 2 10.615 2.24 ;
        RECT 10.35 1.28 10.59 1.52 ;
        RECT 10.35 1.76 10.59 2 ;
    LAYER Via1 ;
        RECT 0.175 2.505 0.365 2.695 ;
        RECT 0.175 2.985 0.365 3.175 ;
        RECT 1.195 1.065 1.385 1.255 ;
        RECT 1.195 2.505 1.385 2.695 ;
        RECT 1.705 2.505 1.895 2.695 ;
        RECT 1.705 2.985 1.895 3.175 ;
        RECT 2.215 1.545 2.405 1.735 ;
        RECT 2.215 2.505 2.405 2.695 ;
        RECT 3.235 1.545 3.425 1.735 ;
        RECT 3.235 2.985 3.425 3.175 ;
        RECT 3.745 0.555 3.935 0.745 ;
        RECT 4.255 0.555 4.445 0.745 ;
        RECT 4.255 2.505 4.445 2.695 ;
        RECT 4.765 0.555 4.955 0.745 ;
        RECT 4.765 1.545 4.955 1.735 ;
        RECT 4.765 2.985 4.955 3.175 ;
        RECT 5.275 1.545 5.465 1.735 ;
        RECT 5.275 2.985 5.465 3.175 ;
        RECT 5.785 1.065 5.975 1.255 ;
        RECT 7.315 1.065 7.505 1.255 ;
        RECT 7.825 0.555 8.015 0.745 ;
        RECT 7.825 2.505 8.015 2.695 ;
        RECT 7.825 2.985 8.015 3.175 ;
        RECT 8.845 2.985 9.035 3.175 ;
        RECT 9.355 1.065 9.545 1.255 ;
        RECT 9.865 0.555 10.055 0.745 ;
        RECT 9.865 1.545 10.055 1.735 ;
        RECT 9.865 2.505 10.055 2.695 ;
        RECT 10.375 1.065 10.565 1.255 ;
        RECT 10.375 2.025 10.565 2.215 ;
  END
END ucf_rmux4_1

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
        RECT 0.93 1.015 1.14 1.535 ;
        RECT 0.93 1.535 2.925 1.745 ;
        RECT 0.93 1.745 1.14 2.745 ;
        RECT 2.46 1.495 2.925 1.535 ;
        RECT 2.46 1.745 2.925 1.785 ;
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
        RECT 10.365 0.545 11.085 0.55 ;
        RECT 10.875 0.755 11.085 1.305 ;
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
        RECT 1.16 2.935 1.42 3.3 ;
        RECT 1.185 0.505 1.395 0.545 ;
        RECT 1.185 0.545 1.905 0.55 ;
        RECT 1.185 0.55 1.93 0.755 ;
        RECT 1.185 0.755 1.395 0.795 ;
        RECT 1.44 1.015 1.905 1.305 ;
        RECT 1.44 1.975 1.905 2.265 ;
        RECT 1.44 2.455 1.65 2.495 ;
        RECT 1.44 2.495 4.455 2.705 ;
        RECT 1.44 2.705 1.65 2.745 ;
        RECT 1.67 0.755 1.93 0.83 ;
        RECT 2.18 0.55 2.925 0.755 ;
        RECT 2.18 0.755 2.44 0.83 ;
        RECT 2.18 2.935 2.44 3.3 ;
        RECT 2.205 0.545 2.925 0.55 ;
        RECT 2.205 1.975 2.925 2.265 ;
        RECT 2.46 1.015 2.67 1.055 ;
        RECT 2.46 1.055 3.435 1.265 ;
        RECT 2.46 1.265 2.67 1.305 ;
        RECT 2.715 0.505 2.925 0.545 ;
        RECT 2.715 0.755 2.925 0.795 ;
        RECT 3.2 0.55 3.46 1.05 ;
        RECT 3.2 1.05 3.435 1.055 ;
        RECT 3.2 2.95 3.46 3.23 ;
        RECT 3.225 0.545 3.435 0.55 ;
        RECT 3.225 1.265 3.435 2.495 ;
        RECT 3.225 2.705 3.435 2.95 ;
        RECT 3.735 0.505 3.945 1.495 ;
        RECT 3.735 1.495 4.2 1.785 ;
        RECT 3.735 1.785 3.945 2.265 ;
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
        RECT 4.755 1.495 4.965 1.535 ;
        RECT 4.755 1.535 6.24 1.745 ;
        RECT 4.755 1.745 4.965 1.785 ;
        RECT 4.755 2.455 4.965 2.73 ;
        RECT 5.01 1.975 5.22 2.015 ;
        RECT 5.01 2.225 5.22 2.265 ;
        RECT 5.265 1.015 5.475 1.055 ;
        RECT 5.265 1.265 5.475 1.305 ;
        RECT 5.775 2.455 5.985 2.495 ;
        RECT 5.775 2.495 8.79 2.705 ;
        RECT 5.775 2.705 5.985 2.745 ;
        RECT 6.03 1.015 6.24 1.535 ;
        RECT 6.26 0.55 7.005 0.755 ;
        RECT 6.26 0.755 6.52 0.83 ;
        RECT 6.26 2.95 6.52 3.23 ;
        RECT 6.285 0.545 7.005 0.55 ;
        RECT 6.285 2.705 6.495 2.95 ;
        RECT 6.795 0.755 7.005 1.055 ;
        RECT 6.795 1.055 10.32 1.265 ;
        RECT 6.795 1.495 7.26 1.785 ;
        RECT 8.07 1.495 8.28 2.015 ;
        RECT 8.07 2.935 8.28 2.975 ;
        RECT 8.07 2.975 9.58 3.185 ;
        RECT 8.07 3.185 8.28 3.225 ;
        RECT 8.3 0.55 8.56 0.83 ;
        RECT 8.325 0.545 8.535 0.55 ;
        RECT 8.325 0.83 8.535 1.055 ;
        RECT 8.58 1.265 8.79 2.495 ;
        RECT 9.09 1.535 9.555 1.785 ;
        RECT 9.09 1.785 9.3 2.95 ;
        RECT 9.09 2.95 9.58 2.975 ;
        RECT 9.32 0.465 9.58 0.83 ;
        RECT 9.32 3.185 9.58 3.23 ;
        RECT 9.345 1.495 9.555 1.535 ;
        RECT 9.6 1.015 9.81 1.055 ;
        RECT 9.6 1.265 10.32 1.305 ;
        RECT 9.6 2.015 10.065 2.225 ;
        RECT 9.6 2.225 9.81 2.745 ;
        RECT 9.855 1.305 10.065 1.535 ;
        RECT 9.855 1.535 10.83 1.745 ;
        RECT 9.855 1.745 10.065 2.015 ;
        RECT 10.11 1.015 10.32 1.055 ;
        RECT 10.34 2.73 10.6 3.23 ;
        RECT 10.365 2.015 11.085 2.225 ;
        RECT 10.365 2.225 10.575 2.73 ;
        RECT 10.62 1.495 10.83 1.535 ;
        RECT 10.62 1.745 10.83 1.785 ;
        RECT 10.875 1.975 11.085 2.015 ;
        RECT 10.875 2.225 11.085 2.265 ;
    LAYER Metal2 ;
        RECT 0.125 0.53 1.435 0.77 ;
        RECT 1.145 1.52 2.455 1.76 ;
        RECT 1.145 2 1.435 2.24 ;
        RECT 1.145 2.48 1.435 2.72 ;
        RECT 1.145 2.96 1.435 3.2 ;
        RECT 1.17 1.76 1.41 2 ;
        RECT 1.17 2.24 1.41 2.48 ;
        RECT 1.17 2.72 1.41 2.96 ;
        RECT 1.655 1.04 5.005 1.28 ;
        RECT 1.655 2 1.945 2.24 ;
        RECT 1.655 2.48 1.945 2.72 ;
        RECT 1.655 2.96 2.455 3.2 ;
        RECT 1.68 2.24 1.92 2.48 ;
        RECT 1.68 2.72 1.92 2.96 ;
        RECT 2.165 2 2.455 2.24 ;
        RECT 2.19 1.76 2.43 2 ;
        RECT 2.675 0.53 3.985 0.77 ;
        RECT 2.675 1.52 5.005 1.76 ;
        RECT 2.675 2 3.985 2.24 ;
        RECT 4.715 2.48 6.025 2.72 ;
        RECT 5.225 1.04 5.515 1.28 ;
        RECT 5.225 1.52 7.045 1.76 ;
        RECT 5.25 1.28 5.49 1.52 ;
        RECT 9.305 0.53 9.595 0.77 ;
        RECT 9.305 1.04 9.595 1.28 ;
        RECT 9.305 1.52 9.595 1.76 ;
        RECT 9.33 0.77 9.57 1.04 ;
        RECT 9.33 1.28 9.57 1.52 ;
        RECT 10.835 1.04 11.125 1.28 ;
        RECT 10.835 1.52 11.125 1.76 ;
        RECT 10.835 2 11.125 2.24 ;
        RECT 10.86 1.28 11.1 1.52 ;
        RECT 10.86 1.76 11.1 2 ;
    LAYER Via1 ;
        RECT 0.175 0.555 0.365 0.745 ;
        RECT 1.195 0.555 1.385 0.745 ;
        RECT 1.195 2.985 1.385 3.175 ;
        RECT 1.705 1.065 1.895 1.255 ;
        RECT 1.705 2.025 1.895 2.215 ;
        RECT 2.215 2.025 2.405 2.215 ;
        RECT 2.215 2.985 2.405 3.175 ;
        RECT 2.725 0.555 2.915 0.745 ;
        RECT 2.725 1.545 2.915 1.735 ;
        RECT 2.725 2.025 2.915 2.215 ;
        RECT 3.745 0.555 3.935 0.745 ;
        RECT 3.745 2.025 3.935 2.215 ;
        RECT 4.765 1.065 4.955 1.255 ;
        RECT 4.765 1.545 4.955 1.735 ;
        RECT 4.765 2.505 4.955 2.695 ;
        RECT 5.275 1.065 5.465 1.255 ;
        RECT 5.785 2.505 5.975 2.695 ;
        RECT 6.805 1.545 6.995 1.735 ;
        RECT 9.355 0.555 9.545 0.745 ;
        RECT 9.355 1.545 9.545 1.735 ;
        RECT 10.885 1.065 11.075 1.255 ;
        RECT 10.885 2.025 11.075 2.215 ;
  END
END ucf_s2cff_1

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
        RECT 0.93 1.015 1.14 1.535 ;
        RECT 0.93 1.535 2.925 1.745 ;
        RECT 0.93 1.745 1.14 2.745 ;
        RECT 2.46 1.495 2.925 1.535 ;
        RECT 2.46 1.745 2.925 1.785 ;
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
        RECT 10.34 2.73 10.6 3.23 ;
        RECT 10.365 2.455 10.575 2.73 ;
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
        RECT 10.85 2.73 11.11 3.56 ;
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
        RECT 10.85 0.22 11.11 0.83 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.14 0.465 0.4 0.83 ;
        RECT 1.16 2.935 1.42 3.3 ;
        RECT 1.185 0.505 1.395 0.545 ;
        RECT 1.185 0.545 1.905 0.55 ;
        RECT 1.185 0.55 1.93 0.755 ;
        RECT 1.185 0.755 1.395 0.795 ;
        RECT 1.44 1.015 1.905 1.305 ;
        RECT 1.44 1.975 1.905 2.265 ;
        RECT 1.44 2.455 1.65 2.495 ;
        RECT 1.44 2.495 4.455 2.705 ;
        RECT 1.44 2.705 1.65 2.745 ;
        RECT 1.67 0.755 1.93 0.83 ;
        RECT 2.18 0.55 2.925 0.755 ;
        RECT 2.18 0.755 2.44 0.83 ;
        RECT 2.18 2.935 2.44 3.3 ;
        RECT 2.205 0.545 2.925 0.55 ;
        RECT 2.205 1.975 2.925 2.265 ;
        RECT 2.46 1.015 2.67 1.055 ;
        RECT 2.46 1.055 3.435 1.265 ;
        RECT 2.46 1.265 2.67 1.305 ;
        RECT 2.715 0.505 2.925 0.545 ;
        RECT 2.715 0.755 2.925 0.795 ;
        RECT 3.2 0.55 3.46 1.05 ;
        RECT 3.2 1.05 3.435 1.055 ;
        RECT 3.2 2.95 3.46 3.23 ;
        RECT 3.225 0.545 3.435 0.55 ;
        RECT 3.225 1.265 3.435 2.495 ;
        RECT 3.225 2.705 3.435 2.95 ;
        RECT 3.735 0.505 3.945 1.495 ;
        RECT 3.735 1.495 4.2 1.785 ;
        RECT 3.735 1.785 3.945 2.265 ;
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
        RECT 4.755 1.495 4.965 1.535 ;
        RECT 4.755 1.535 6.24 1.745 ;
        RECT 4.755 1.745 4.965 1.785 ;
        RECT 4.755 2.455 4.965 2.73 ;
        RECT 5.01 1.975 5.22 2.015 ;
        RECT 5.01 2.225 5.22 2.265 ;
        RECT 5.265 1.015 5.475 1.055 ;
        RECT 5.265 1.265 5.475 1.305 ;
        RECT 5.775 2.455 5.985 2.495 ;
        RECT 5.775 2.495 8.79 2.705 ;
        RECT 5.775 2.705 5.985 2.745 ;
        RECT 6.03 1.015 6.24 1.535 ;
        RECT 6.26 0.55 7.005 0.755 ;
        RECT 6.26 0.755 6.52 0.83 ;
        RECT 6.26 2.95 6.52 3.23 ;
        RECT 6.285 0.545 7.005 0.55 ;
        RECT 6.285 2.705 6.495 2.95 ;
        RECT 6.795 0.755 7.005 1.055 ;
        RECT 6.795 1.055 10.83 1.265 ;
        RECT 6.795 1.495 7.26 1.785 ;
        RECT 8.07 1.495 8.28 2.015 ;
        RECT 8.07 2.935 8.28 2.975 ;
        RECT 8.07 2.975 9.58 3.185 ;
        RECT 8.07 3.185 8.28 3.225 ;
        RECT 8.3 0.55 8.56 0.83 ;
        RECT 8.325 0.545 8.535 0.55 ;
        RECT 8.325 0.83 8.535 1.055 ;
        RECT 8.58 1.265 8.79 2.495 ;
        RECT 9.09 1.535 9.555 1.785 ;
        RECT 9.09 1.785 9.3 2.95 ;
        RECT 9.09 2.95 9.58 2.975 ;
        RECT 9.32 0.465 9.58 0.83 ;
        RECT 9.32 3.185 9.58 3.23 ;
        RECT 9.345 1.495 9.555 1.535 ;
        RECT 9.6 1.015 9.81 1.055 ;
        RECT 9.6 1.265 9.81 1.305 ;
        RECT 9.6 2.015 11.34 2.225 ;
        RECT 9.6 2.225 9.81 2.745 ;
        RECT 10.11 1.015 10.32 1.055 ;
        RECT 10.11 1.265 10.32 1.305 ;
        RECT 10.34 0.465 10.6 0.83 ;
        RECT 10.62 1.015 10.83 1.055 ;
        RECT 10.62 1.265 10.83 2.015 ;
        RECT 10.62 2.225 10.83 2.265 ;
        RECT 11.13 1.975 11.34 2.015 ;
        RECT 11.13 2.225 11.34 2.265 ;
        RECT 11.36 2.73 11.62 3.23 ;
        RECT 11.385 2.455 11.595 2.73 ;
    LAYER Metal2 ;
        RECT 0.125 0.53 1.435 0.77 ;
        RECT 1.145 1.52 2.455 1.76 ;
        RECT 1.145 2 1.435 2.24 ;
        RECT 1.145 2.48 1.435 2.72 ;
        RECT 1.145 2.96 1.435 3.2 ;
        RECT 1.17 1.76 1.41 2 ;
        RECT 1.17 2.24 1.41 2.48 ;
        RECT 1.17 2.72 1.41 2.96 ;
        RECT 1.655 1.04 5.005 1.28 ;
        RECT 1.655 2 1.945 2.24 ;
        RECT 1.655 2.48 1.945 2.72 ;
        RECT 1.655 2.96 2.455 3.2 ;
        RECT 1.68 2.24 1.92 2.48 ;
        RECT 1.68 2.72 1.92 2.96 ;
        RECT 2.165 2 2.455 2.24 ;
        RECT 2.19 1.76 2.43 2 ;
        RECT 2.675 0.53 3.985 0.77 ;
        RECT 2.675 1.52 5.005 1.76 ;
        RECT 2.675 2 3.985 2.24 ;
        RECT 4.715 2.48 6.025 2.72 ;
        RECT 5.225 1.04 5.515 1.28 ;
        RECT 5.225 1.52 7.045 1.76 ;
        RECT 5.25 1.28 5.49 1.52 ;
        RECT 9.305 0.53 9.595 0.77 ;
        RECT 9.305 1.04 9.595 1.28 ;
        RECT 9.305 1.52 9.595 1.76 ;
        RECT 9.33 0.77 9.57 1.04 ;
        RECT 9.33 1.28 9.57 1.52 ;
        RECT 10.325 0.53 10.615 0.77 ;
        RECT 10.325 1.04 10.615 1.28 ;
        RECT 10.325 1.52 10.615 1.76 ;
        RECT 10.325 2 10.615 2.24 ;
        RECT 10.325 2.48 11.635 2.72 ;
        RECT 10.35 0.77 10.59 1.04 ;
        RECT 10.35 1.28 10.59 1.52 ;
        RECT 10.35 1.76 10.59 2 ;
        RECT 10.35 2.24 10.59 2.48 ;
    LAYER Via1 ;
        RECT 0.175 0.555 0.365 0.745 ;
        RECT 1.195 0.555 1.385 0.745 ;
        RECT 1.195 2.985 1.385 3.175 ;
        RECT 1.705 1.065 1.895 1.255 ;
        RECT 1.705 2.025 1.895 2.215 ;
        RECT 2.215 2.025 2.405 2.215 ;
        RECT 2.215 2.985 2.405 3.175 ;
        RECT 2.725 0.555 2.915 0.745 ;
        RECT 2.725 1.545 2.915 1.735 ;
        RECT 2.725 2.025 2.915 2.215 ;
        RECT 3.745 0.555 3.935 0.745 ;
        RECT 3.745 2.025 3.935 2.215 ;
        RECT 4.765 1.065 4.955 1.255 ;
        RECT 4.765 1.545 4.955 1.735 ;
        RECT 4.765 2.505 4.955 2.695 ;
        RECT 5.275 1.065 5.465 1.255 ;
        RECT 5.785 2.505 5.975 2.695 ;
        RECT 6.805 1.545 6.995 1.735 ;
        RECT 9.355 0.555 9.545 0.745 ;
        RECT 9.355 1.545 9.545 1.735 ;
        RECT 10.375 0.555 10.565 0.745 ;
        RECT 10.375 2.505 10.565 2.695 ;
        RECT 11.395 2.505 11.585 2.695 ;
  END
END ucf_s2cff_2

END LIBRARY
