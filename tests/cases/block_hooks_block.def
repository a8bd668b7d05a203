VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN ls_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 49920 37800 ) ;
ROW ROW_0 CoreSite 4800 7560 N DO 84 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 4800 11340 FS DO 84 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 4800 15120 N DO 84 BY 1 STEP 480 0 ;
ROW ROW_3 CoreSite 4800 18900 FS DO 84 BY 1 STEP 480 0 ;
ROW ROW_4 CoreSite 4800 22680 N DO 84 BY 1 STEP 480 0 ;
ROW ROW_5 CoreSite 4800 26460 FS DO 84 BY 1 STEP 480 0 ;
COMPONENTS 5 ;
- u_shift_a ls_cc_1 ;
- u_shift_b ls_dl_1 ;
- u_shift_c ls_cc_1 ;
- u_shift_d ls_dl_1 ;
- u_inv inv_1 ;
END COMPONENTS
END DESIGN
