VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO unit_pmos ; 
    CLASS BLOCK  ;
    FOREIGN unit_pmos 0 0 ;
    ORIGIN 0 0 ;
    SIZE 19.7 BY 4.06 ;
    PIN d 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.705 3.04 9.995 3.3 ; 
        END 
    END d 
    PIN g 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.99 2.6 9.59 2.86 ; 
        END 
    END g 
    PIN s 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.01 0.78 18.69 1.04 ; 
        END 
    END s 
    PIN b 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 0.24 19.46 0.54 ; 
                RECT 0.24 3.52 19.46 3.82 ; 
                RECT 0.24 0.54 0.54 3.52 ; 
                RECT 19.16 0.54 19.46 3.52 ; 
        END 
    END b 
    OBS 
        LAYER Metal1 ;
            RECT 1.01 0.78 1.17 2.22 ; 
            RECT 1.01 1.22 1.17 2.22 ; 
            RECT 5.39 0.78 5.55 2.22 ; 
            RECT 5.39 1.22 5.55 2.22 ; 
            RECT 9.77 1.22 9.93 2.22 ; 
            RECT 9.77 1.22 9.93 3.3 ; 
            RECT 14.15 0.78 14.31 2.22 ; 
            RECT 14.15 1.22 14.31 2.22 ; 
            RECT 18.53 0.78 18.69 2.22 ; 
            RECT 18.53 1.22 18.69 2.22 ; 
    END 
END unit_pmos 
END LIBRARY 

