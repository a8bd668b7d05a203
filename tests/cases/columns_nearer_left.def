VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN columns_nearer_left ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 57600 15120 ) ;
ROW ROW_0 CoreSite 0 0 N DO 120 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 120 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 0 7560 N DO 120 BY 1 STEP 480 0 ;
ROW ROW_3 CoreSite 0 11340 FS DO 120 BY 1 STEP 480 0 ;
COMPONENTS 6 ;
- u_shift ls_cc_1 + PLACED ( 21120 0 ) N ;
- u_tap_0_left tap_1 + PLACED ( 18240 0 ) N ;
- u_tap_0_right tap_1 + PLACED ( 53280 0 ) N ;
- u_tap_1_far tap_1 + PLACED ( 0 3780 ) FS ;
- u_tap_1_left tap_1 + PLACED ( 19200 3780 ) FS ;
- u_tap_1_right tap_1 + PLACED ( 50400 3780 ) FS ;
END COMPONENTS
SPECIALNETS 2 ;
- VDD ( * VDD ) + USE POWER
  + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 3780 ) ( 57600 * )
    NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 11340 ) ( 57600 * ) ;
- VSS ( * VSS ) + USE GROUND
  + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 0 ) ( 57600 * )
    NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 7560 ) ( 57600 * )
    NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 15120 ) ( 57600 * ) ;
END SPECIALNETS
END DESIGN
