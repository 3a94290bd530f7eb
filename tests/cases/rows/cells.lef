# sizes of the row cells for the row-check cases, as in their LEF views
VERSION 5.7 ;
MACRO ivhalf__inv_1
  CLASS CORE ;
  SIZE 1.440 BY 4.070 ;
  SITE ivhalf_site ;
END ivhalf__inv_1
MACRO ivhalf__tap_1
  CLASS CORE WELLTAP ;
  SIZE 0.480 BY 4.070 ;
  SITE ivhalf_site ;
END ivhalf__tap_1
END LIBRARY
