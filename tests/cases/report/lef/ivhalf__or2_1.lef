VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO ivhalf__or2_1
  CLASS CORE ;
  FOREIGN ivhalf__or2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ivhalf_site ;
END ivhalf__or2_1
END LIBRARY
