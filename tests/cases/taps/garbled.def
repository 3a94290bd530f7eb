# a placement cut off inside COMPONENTS
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 8140 ) ;
ROW ROW_0 ivhalf_site 0 0 N DO 100 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - t0 case__tap_1 + PLACED ( 0 0 ) N ;
    - g0 case__gate_2 + PLACED ( 14945 0 ) N ;
