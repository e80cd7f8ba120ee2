VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 10000 ) ;
COMPONENTS 3 ;
    - carry0 scarp__carry_1 + FIXED ( 1000 370 ) N ;
    - carry1 scarp__carry_1 + FIXED ( 1000 3700 ) FS ;
    - tap0 sky130_fd_sc_hs__tapvpwrvgnd_1 + FIXED ( 0 370 ) N ;
END COMPONENTS
PINS 4 ;
    - CI1 + NET CI1 + DIRECTION INPUT + USE SIGNAL ;
    - CI0 + NET CI0 + DIRECTION INPUT + USE SIGNAL ;
    - CO1 + NET CO1 + DIRECTION OUTPUT + USE SIGNAL ;
    - CO0 + NET CO0 + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
SPECIALNETS 1 ;
    - VGND ( * VGND ) + USE GROUND
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 0 370 ) ( 20000 370 ) ;
END SPECIALNETS
NETS 6 ;
    - CI1 ( PIN CI1 ) ( carry0 CI1 ) + USE SIGNAL
      + ROUTED met2 ( 2000 0 ) ( * 1200 ) ;
    - CI0 ( PIN CI0 ) ( carry0 CI0 ) + USE SIGNAL
      + ROUTED met2 ( 2500 0 ) ( * 1200 ) ;
    - C1_1 ( carry1 CI1 ) ( carry0 CO1 ) + USE SIGNAL
      + ROUTED met2 ( 13200 370 ) M2M3_PR
      NEW met3 ( 14160 370 ) ( 21360 * )
      NEW met2 ( 13200 370 ) ( * 2220 )
      NEW met3 ( 2640 9990 ) RECT ( -620 -150 0 150 ) ;
    - C1_0 ( carry0 CO0 ) ( carry1 CI0 ) + USE SIGNAL
      + ROUTED met1 ( 20400 5735 0 ) ( 21360 * ) ;
    - CO1 ( carry1 CO1 ) ( PIN CO1 ) + USE SIGNAL
      + ROUTED met2 ( 13200 6000 ) ( * 10000 ) ;
    - CO0 ( carry1 CO0 ) ( PIN CO0 ) + USE SIGNAL
      + ROUTED met2 ( 14000 6000 ) ( * 10000 ) ;
END NETS
END DESIGN
