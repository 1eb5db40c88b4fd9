VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO unit_pmos ; 
    CLASS BLOCK  ;
    FOREIGN unit_pmos 0 0 ;
    ORIGIN 0 0 ;
    SIZE 15.32 BY 5.08 ;
    PIN d 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.77 4.04 14.31 4.3 ; 
        END 
    END d 
    PIN g 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.99 3.6 9.59 3.86 ; 
        END 
    END g 
    PIN s 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.01 0.78 5.55 1.04 ; 
        END 
    END s 
    PIN b 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 0.24 15.08 0.54 ; 
                RECT 0.24 4.54 15.08 4.84 ; 
                RECT 0.24 0.54 0.54 4.54 ; 
                RECT 14.78 0.54 15.08 4.54 ; 
        END 
    END b 
    OBS 
        LAYER Metal1 ;
            RECT 1.01 0.78 1.17 3.22 ; 
            RECT 1.01 1.22 1.17 3.22 ; 
            RECT 5.39 0.78 5.55 3.22 ; 
            RECT 5.39 1.22 5.55 3.22 ; 
            RECT 9.77 1.22 9.93 3.22 ; 
            RECT 9.77 1.22 9.93 4.3 ; 
            RECT 14.15 1.22 14.31 3.22 ; 
            RECT 14.15 1.22 14.31 4.3 ; 
    END 
END unit_pmos 
END LIBRARY 

