VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO unit_nmos ; 
    CLASS BLOCK  ;
    FOREIGN unit_nmos 0 0 ;
    ORIGIN 0 0 ;
    SIZE 19.34 BY 7.66 ;
    PIN d 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 12.58 6.83 18.72 7.09 ; 
        END 
    END d 
    PIN g 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.8 6.39 12.4 6.65 ; 
        END 
    END g 
    PIN s 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.57 6.76 0.83 ; 
        END 
    END s 
    PIN b 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 19.31 0.33 ; 
                RECT 0.03 7.33 19.31 7.63 ; 
                RECT 0.03 0.33 0.33 7.33 ; 
                RECT 19.01 0.33 19.31 7.33 ; 
        END 
    END b 
    OBS 
        LAYER Metal1 ;
            RECT 0.62 0.57 0.78 6.01 ; 
            RECT 0.62 1.01 0.78 6.01 ; 
            RECT 6.6 0.57 6.76 6.01 ; 
            RECT 6.6 1.01 6.76 6.01 ; 
            RECT 12.58 1.01 12.74 6.01 ; 
            RECT 12.58 1.01 12.74 7.09 ; 
            RECT 18.56 1.01 18.72 6.01 ; 
            RECT 18.56 1.01 18.72 7.09 ; 
    END 
END unit_nmos 
END LIBRARY 

