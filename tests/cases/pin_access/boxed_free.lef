# tests/test_pin_access.py: boxed_walled.lef with the top Metal2 strap moved up 0.7 um; both pins free
VERSION 5.7 ;
BUSBITCHARS "<>" ;
DIVIDERCHAR "/" ;

MACRO ucfg_test_boxed
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.9 1.535 1.4 1.745 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.9 0.6 1.4 0.81 ;
    END
  END B
  OBS
    LAYER Metal2 ;
      RECT 0 1.04 0.6 3.78 ;
      RECT 1.7 1.04 2.88 3.78 ;
      RECT 0 1.04 2.88 1.28 ;
      RECT 0 2.785 2.88 3.78 ;
  END
END ucfg_test_boxed

END LIBRARY
