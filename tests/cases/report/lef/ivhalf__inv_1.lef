VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO ivhalf__inv_1
  CLASS CORE ;
  FOREIGN ivhalf__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ivhalf_site ;
END ivhalf__inv_1
END LIBRARY
