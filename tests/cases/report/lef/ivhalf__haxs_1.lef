VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO ivhalf__haxs_1
  CLASS CORE ;
  FOREIGN ivhalf__haxs_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ivhalf_site ;
END ivhalf__haxs_1
END LIBRARY
