# hg_case_pad cut off inside PIN A
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hg_case_cut
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hg_case_cut 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
