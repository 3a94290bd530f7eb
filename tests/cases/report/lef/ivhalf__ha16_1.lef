VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO ivhalf__ha16_1
  CLASS CORE ;
  FOREIGN ivhalf__ha16_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ivhalf_site ;
END ivhalf__ha16_1
END LIBRARY
