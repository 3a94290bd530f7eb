# sizes of the cells of the tap-check cases
VERSION 5.7 ;
MACRO case__tap_1
  CLASS CORE WELLTAP ;
  SIZE 0.480 BY 4.070 ;
  SITE ivhalf_site ;
END case__tap_1
MACRO case__gate_2
  CLASS CORE ;
  SIZE 0.960 BY 4.070 ;
  SITE ivhalf_site ;
END case__gate_2
MACRO case__split_2
  CLASS CORE ;
  SIZE 0.960 BY 4.070 ;
  SITE ivhalf_site ;
END case__split_2
MACRO case__wide_28
  CLASS CORE ;
  SIZE 13.440 BY 4.070 ;
  SITE ivhalf_site ;
END case__wide_28
END LIBRARY
