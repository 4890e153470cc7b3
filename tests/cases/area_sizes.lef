# area_sizes.lef  three majority cells around the 13-site kit mapping

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO under_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 5.760 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END under_x1

MACRO equal_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 6.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END equal_x1

MACRO over_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 6.720 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END over_x1

END LIBRARY
