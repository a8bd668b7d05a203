VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN columns_split ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 57600 15120 ) ;
ROW ROW_0 CoreSite 0 0 N DO 120 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 120 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 0 7560 N DO 120 BY 1 STEP 480 0 ;
ROW ROW_3 CoreSite 0 11340 FS DO 120 BY 1 STEP 480 0 ;
COMPONENTS 6 ;
- u_shift_joined ls_cc_1 + PLACED ( 10080 0 ) N ;
- u_shift_broken ls_dl_1 + PLACED ( 26880 0 ) N ;
- u_tap_0 tap_1 + PLACED ( 7680 0 ) N ;
- u_tap_1 tap_1 + PLACED ( 19200 3780 ) FS ;
- u_tap_2 tap_1 + PLACED ( 24960 0 ) N ;
- u_tap_3 tap_1 + PLACED ( 35520 3780 ) FS ;
END COMPONENTS
SPECIALNETS 2 ;
- VDD ( * VDD ) + USE POWER
  + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 3780 ) ( 57600 * )
    NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 11340 ) ( 57600 * ) ;
- VSS ( * VSS ) + USE GROUND
  + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 0 ) ( 57600 * )
    NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 7560 ) ( 14000 * )
    NEW Metal1 440 + SHAPE FOLLOWPIN ( 14000 7560 ) ( 30000 * )
    NEW Metal1 440 + SHAPE FOLLOWPIN ( 32000 7560 ) ( 57600 * )
    NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 15120 ) ( 57600 * ) ;
END SPECIALNETS
END DESIGN
