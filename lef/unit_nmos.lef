VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO unit_nmos ; 
    CLASS BLOCK  ;
    FOREIGN unit_nmos 0 0 ;
    ORIGIN 0 0 ;
    SIZE 25.32 BY 5.14 ;
    PIN d 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 12.515 4.33 12.805 4.59 ; 
        END 
    END d 
    PIN g 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.8 3.89 12.4 4.15 ; 
        END 
    END g 
    PIN s 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.57 24.7 0.83 ; 
        END 
    END s 
    PIN b 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 25.29 0.33 ; 
                RECT 0.03 4.81 25.29 5.11 ; 
                RECT 0.03 0.33 0.33 4.81 ; 
                RECT 24.99 0.33 25.29 4.81 ; 
        END 
    END b 
    OBS 
        LAYER Metal1 ;
            RECT 0.62 0.57 0.78 3.51 ; 
            RECT 0.62 1.01 0.78 3.51 ; 
            RECT 6.6 0.57 6.76 3.51 ; 
            RECT 6.6 1.01 6.76 3.51 ; 
            RECT 12.58 1.01 12.74 3.51 ; 
            RECT 12.58 1.01 12.74 4.59 ; 
            RECT 18.56 0.57 18.72 3.51 ; 
            RECT 18.56 1.01 18.72 3.51 ; 
            RECT 24.54 0.57 24.7 3.51 ; 
            RECT 24.54 1.01 24.7 3.51 ; 
    END 
END unit_nmos 
END LIBRARY 

