VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 30000 10000 ) ;
COMPONENTS 3 ;
    - carry0 scarp__carry_1 + FIXED ( 1000 370 ) N ;
    - bypass0 scarp__bypass4_1 + FIXED ( 15000 370 ) N ;
    - carry1 scarp__carry_1 + FIXED ( 1000 3700 ) FS ;
END COMPONENTS
PINS 4 ;
    - CI1 + NET CI1 + DIRECTION INPUT + USE SIGNAL ;
    - CI0 + NET CI0 + DIRECTION INPUT + USE SIGNAL ;
    - CO1 + NET CO1 + DIRECTION OUTPUT + USE SIGNAL ;
    - CO0 + NET CO0 + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
NETS 8 ;
    - CI1 ( PIN CI1 ) ( carry0 CI1 ) ( bypass0 CI1 ) + USE SIGNAL ;
    - CI0 ( PIN CI0 ) ( carry0 CI0 ) ( bypass0 CI0 ) + USE SIGNAL ;
    - R1_1 ( carry0 CO1 ) ( bypass0 CR1 ) + USE SIGNAL ;
    - R1_0 ( carry0 CO0 ) ( bypass0 CR0 ) + USE SIGNAL ;
    - C1_1 ( bypass0 CO1 ) ( carry1 CI1 ) + USE SIGNAL ;
    - C1_0 ( bypass0 CO0 ) ( carry1 CI0 ) + USE SIGNAL ;
    - CO1 ( carry1 CO1 ) ( PIN CO1 ) + USE SIGNAL ;
    - CO0 ( carry1 CO0 ) ( PIN CO0 ) + USE SIGNAL ;
END NETS
END DESIGN
