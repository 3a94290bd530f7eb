# every site of both rows covered
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rows_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 8140 ) ;
ROW ROW_0 ivhalf_site 0 0 N DO 10 BY 1 STEP 480 0 ;
ROW ROW_1 ivhalf_site 0 4070 FS DO 10 BY 1 STEP 480 0 ;
COMPONENTS 12 ;
    - t0 ivhalf__tap_1 + PLACED ( 0 0 ) N ;
    - i0 ivhalf__inv_1 + PLACED ( 480 0 ) N ;
    - i1 ivhalf__inv_1 + PLACED ( 1920 0 ) N ;
    - t1 ivhalf__tap_1 + PLACED ( 3360 0 ) N ;
    - t2 ivhalf__tap_1 + PLACED ( 3840 0 ) N ;
    - t3 ivhalf__tap_1 + PLACED ( 4320 0 ) N ;
    - t4 ivhalf__tap_1 + PLACED ( 0 4070 ) FS ;
    - t5 ivhalf__tap_1 + PLACED ( 480 4070 ) FS ;
    - i2 ivhalf__inv_1 + PLACED ( 960 4070 ) FS ;
    - t6 ivhalf__tap_1 + PLACED ( 2400 4070 ) FS ;
    - i3 ivhalf__inv_1 + PLACED ( 2880 4070 ) FS ;
    - t7 ivhalf__tap_1 + PLACED ( 4320 4070 ) FS ;
END COMPONENTS
END DESIGN
