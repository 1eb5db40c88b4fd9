VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair ;
    CLASS BLOCK ;
    FOREIGN pair 0 0 ;
    ORIGIN 0 0 ;
    SIZE 4 BY 3 ;
    PIN a
        DIRECTION INOUT ;
        PORT
            LAYER Metal1 ;
                RECT 0.1 0.1 0.5 0.3 ;
        END
    END a
    PIN g
        DIRECTION INOUT ;
        PORT
            LAYER Metal1 ;
                RECT 1.5 2.5 2.5 2.76 ;
        END
    END g
    PIN b
        DIRECTION INOUT ;
        PORT
            LAYER Metal1 ;
                RECT 3.5 0.1 3.9 0.3 ;
                RECT 3.5 2 3.9 2.9 ;
        END
    END b
    OBS
        LAYER Metal1 ;
            RECT 0.1 0.3 0.26 2 ;
            RECT 1.2 0.6 1.36 1.8 ;
    END
END pair
END LIBRARY
