VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ivhalf_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 4.07 ;
END ivhalf_site

END LIBRARY
