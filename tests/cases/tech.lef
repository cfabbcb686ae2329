# ----------------------------------------------------------------------------
# tech.lef  technology LEF case for the pitch tests
# ----------------------------------------------------------------------------

VERSION 5.8 ;

LAYER Metal1
  TYPE      ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH     0.42 ;
  WIDTH     0.16 ;
END Metal1

LAYER Via1
  TYPE      CUT ;
  SPACING   0.22 ;
END Via1

LAYER Metal2
  TYPE      ROUTING ;
  DIRECTION VERTICAL ;
  PITCH     0.48 ;
  OFFSET    0.0 ;
  WIDTH     0.20 ;
END Metal2

VIA Via1_demo DEFAULT
  LAYER Metal1 ;
    RECT -0.1 -0.1 0.1 0.1 ;
  LAYER Via1 ;
    RECT -0.095 -0.095 0.095 0.095 ;
END Via1_demo

END LIBRARY
