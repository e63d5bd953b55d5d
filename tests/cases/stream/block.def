# Test block for block/stream.py with five placed cells, four routed nets and two rails.
# It holds 6 mcon cuts (L1M1_PR) and 10 via cuts, which are four M1M2_PR in the nets,
# the two-cut rail via, the strap via and a row of three M1M2_PR on VPWR.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN stream_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9660 4080 ) ;
ROW ROW_0 unit12t 0 0 N DO 21 BY 1 STEP 460 0 ;

VIAS 2 ;
  - rail_m1m2
    + VIARULE M1M2_PR
    + CUTSIZE 150 150
    + LAYERS met1 via met2
    + CUTSPACING 170 170
    + ENCLOSURE 85 55 55 85
    + ROWCOL 1 2 ;
  - strap_m1m2
    + RECT met1 ( -160 -130 ) ( 160 130 )
    + RECT via ( -75 -75 ) ( 75 75 )
    + RECT met2 ( -130 -160 ) ( 130 160 ) ;
END VIAS

COMPONENTS 5 ;
  - tap0 otl12t__tap_1 + PLACED ( 0 0 ) N ;
  - inv0 otl12t__inv_1 + PLACED ( 460 0 ) N ;
  - xor0 otl12t__xor2_1 + PLACED ( 1840 0 ) N ;
  - inv1 otl12t__inv_1 + PLACED ( 7820 0 ) N ;
  - tap1 otl12t__tap_1 + PLACED ( 9200 0 ) N ;
END COMPONENTS

PINS 2 ;
  - in + NET in + DIRECTION INPUT + USE SIGNAL
    + LAYER met2 ( -140 -140 ) ( 140 140 )
    + PLACED ( 140 2210 ) N ;
  - out + NET out + DIRECTION OUTPUT + USE SIGNAL
    + LAYER met2 ( -140 -140 ) ( 140 140 )
    + PLACED ( 9520 1500 ) N ;
END PINS

SPECIALNETS 2 ;
  - VGND ( * VGND )
    + ROUTED met1 480 + SHAPE FOLLOWPIN ( 0 0 ) ( 9660 0 )
      NEW met2 300 + SHAPE STRIPE ( 4600 0 ) ( 4600 2000 )
      NEW met1 0 ( 4600 0 ) rail_m1m2
    + USE GROUND ;
  - VPWR ( * VPWR )
    + ROUTED met1 480 + SHAPE FOLLOWPIN ( 0 4080 ) ( 9660 4080 )
      NEW met2 300 + SHAPE STRIPE ( 6440 2080 ) ( 6440 4080 )
      NEW met1 0 ( 6440 4080 ) strap_m1m2
      NEW met1 0 ( 2760 4080 ) M1M2_PR DO 3 BY 1 STEP 460 0
    + USE POWER ;
END SPECIALNETS

NETS 4 ;
  - in ( PIN in ) ( inv0 A )
    + ROUTED met2 ( 140 2210 ) ( 830 * ) M1M2_PR
      NEW met1 ( 830 2210 ) L1M1_PR ;
  - n1 ( inv0 Y ) ( xor0 A )
    + ROUTED li1 ( 1490 1600 ) ( * 2210 ) L1M1_PR
      NEW met1 ( 1490 2210 ) ( 3070 * ) L1M1_PR ;
  - n2 ( xor0 Y ) ( inv1 A )
    + ROUTED met1 ( 7115 2210 ) L1M1_PR
      NEW met1 ( 7115 2210 ) M1M2_PR
      NEW met2 ( 7115 2210 ) ( 8190 * ) M1M2_PR
      NEW met1 ( 8190 2210 ) L1M1_PR ;
  - out ( inv1 Y ) ( PIN out )
    + ROUTED met1 ( 8850 1500 ) L1M1_PR
      NEW met1 ( 8850 1500 ) M1M2_PR
      NEW met2 ( 8850 1500 ) ( 9520 * ) ;
END NETS

END DESIGN
