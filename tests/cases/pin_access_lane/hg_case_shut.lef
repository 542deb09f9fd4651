# the same bar with one row clear on either side and Metal2 on the rows two away, which shuts the via's stub in
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hg_case_shut
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hg_case_shut 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.200 1.575 1.870 1.785 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
        RECT 0.670 1.58 0.870 1.78 ;
        RECT 2.200 1.58 2.400 1.78 ;
        RECT 0.16 0.740 3.68 0.940 ;
        RECT 0.16 2.420 3.68 2.620 ;
  END
END hg_case_shut

END LIBRARY
