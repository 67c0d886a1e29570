VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE other
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END other


END LIBRARY
