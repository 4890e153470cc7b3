# Sizes of fa_mirror_x1 and maj3_x1 as drawn, for the Liberty writer tests.

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.780 ;
END CoreSite

MACRO fa_mirror_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fa_mirror_x1 0 0 ;
  SIZE 9.600 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END fa_mirror_x1

MACRO maj3_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN maj3_x1 0 0 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END maj3_x1

END LIBRARY
