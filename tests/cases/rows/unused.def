# rows filled with tap_1 alone, so inv_1 is not used
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rows_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 8140 ) ;
ROW ROW_0 ivhalf_site 0 0 N DO 10 BY 1 STEP 480 0 ;
ROW ROW_1 ivhalf_site 0 4070 FS DO 10 BY 1 STEP 480 0 ;
COMPONENTS 20 ;
    - t0_0 ivhalf__tap_1 + PLACED ( 0 0 ) N ;
    - t0_1 ivhalf__tap_1 + PLACED ( 480 0 ) N ;
    - t0_2 ivhalf__tap_1 + PLACED ( 960 0 ) N ;
    - t0_3 ivhalf__tap_1 + PLACED ( 1440 0 ) N ;
    - t0_4 ivhalf__tap_1 + PLACED ( 1920 0 ) N ;
    - t0_5 ivhalf__tap_1 + PLACED ( 2400 0 ) N ;
    - t0_6 ivhalf__tap_1 + PLACED ( 2880 0 ) N ;
    - t0_7 ivhalf__tap_1 + PLACED ( 3360 0 ) N ;
    - t0_8 ivhalf__tap_1 + PLACED ( 3840 0 ) N ;
    - t0_9 ivhalf__tap_1 + PLACED ( 4320 0 ) N ;
    - t4070_0 ivhalf__tap_1 + PLACED ( 0 4070 ) FS ;
    - t4070_1 ivhalf__tap_1 + PLACED ( 480 4070 ) FS ;
    - t4070_2 ivhalf__tap_1 + PLACED ( 960 4070 ) FS ;
    - t4070_3 ivhalf__tap_1 + PLACED ( 1440 4070 ) FS ;
    - t4070_4 ivhalf__tap_1 + PLACED ( 1920 4070 ) FS ;
    - t4070_5 ivhalf__tap_1 + PLACED ( 2400 4070 ) FS ;
    - t4070_6 ivhalf__tap_1 + PLACED ( 2880 4070 ) FS ;
    - t4070_7 ivhalf__tap_1 + PLACED ( 3360 4070 ) FS ;
    - t4070_8 ivhalf__tap_1 + PLACED ( 3840 4070 ) FS ;
    - t4070_9 ivhalf__tap_1 + PLACED ( 4320 4070 ) FS ;
END COMPONENTS
END DESIGN
