VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO ivhalf__fa28_1
  CLASS CORE ;
  FOREIGN ivhalf__fa28_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.000 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ivhalf_site ;
END ivhalf__fa28_1
END LIBRARY
