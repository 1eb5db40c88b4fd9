VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO diffpair_nmos ; 
    CLASS BLOCK  ;
    FOREIGN diffpair_nmos 0 0 ;
    ORIGIN 0 0 ;
    SIZE 15.2 BY 7.295 ;
    PIN da 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 2.625 5.775 11.885 6.155 ; 
        END 
    END da 
    PIN db 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 2.625 6.365 11.885 6.745 ; 
        END 
    END db 
    PIN ga 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 2.625 4.595 11.885 4.975 ; 
        END 
    END ga 
    PIN gb 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 2.625 5.185 11.885 5.565 ; 
        END 
    END gb 
    PIN s 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.55 14.58 1.55 ; 
            LAYER Metal2 ;
                RECT 0.62 0.55 14.58 1.55 ; 
        END 
    END s 
    PIN b 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 15.17 0.33 ; 
                RECT 0.03 6.965 15.17 7.265 ; 
                RECT 0.03 0.33 0.33 6.965 ; 
                RECT 14.87 0.33 15.17 6.965 ; 
        END 
    END b 
    OBS 
        LAYER Metal1 ;
            RECT 0.62 0.55 0.78 3.73 ; 
            RECT 0.62 1.73 0.78 3.73 ; 
            RECT 2 0.55 2.16 3.73 ; 
            RECT 2 1.73 2.16 3.73 ; 
            RECT 2.625 4.64 2.915 4.93 ; 
            RECT 2.64 4.11 2.9 4.46 ; 
            RECT 2.69 4.11 2.85 4.93 ; 
            RECT 3.315 5.82 3.605 6.11 ; 
            RECT 3.38 1.73 3.54 3.73 ; 
            RECT 3.38 1.73 3.54 6.11 ; 
            RECT 4.76 0.55 4.92 3.73 ; 
            RECT 4.76 1.73 4.92 3.73 ; 
            RECT 6.075 6.41 6.365 6.7 ; 
            RECT 6.14 1.73 6.3 3.73 ; 
            RECT 6.14 1.73 6.3 6.7 ; 
            RECT 7.455 5.23 7.745 5.52 ; 
            RECT 7.47 4.11 7.73 4.46 ; 
            RECT 7.52 0.55 7.68 3.73 ; 
            RECT 7.52 1.73 7.68 3.73 ; 
            RECT 7.52 4.11 7.68 5.52 ; 
            RECT 8.835 6.41 9.125 6.7 ; 
            RECT 8.9 1.73 9.06 3.73 ; 
            RECT 8.9 1.73 9.06 6.7 ; 
            RECT 10.28 0.55 10.44 3.73 ; 
            RECT 10.28 1.73 10.44 3.73 ; 
            RECT 10.905 4.64 11.195 4.93 ; 
            RECT 10.92 4.11 11.18 4.46 ; 
            RECT 10.97 4.11 11.13 4.93 ; 
            RECT 11.595 5.82 11.885 6.11 ; 
            RECT 11.66 1.73 11.82 3.73 ; 
            RECT 11.66 1.73 11.82 6.11 ; 
            RECT 13.04 0.55 13.2 3.73 ; 
            RECT 13.04 1.73 13.2 3.73 ; 
            RECT 14.42 0.55 14.58 3.73 ; 
            RECT 14.42 1.73 14.58 3.73 ; 
        LAYER Metal2 ;
            RECT 2.625 4.595 11.195 4.975 ; 
            RECT 3.315 5.775 11.885 6.155 ; 
            RECT 6.075 6.365 9.125 6.745 ; 
            RECT 7.365 5.185 7.745 5.565 ; 
    END 
END diffpair_nmos 
END LIBRARY 

