VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO mirror_nmos ; 
    CLASS BLOCK  ;
    FOREIGN mirror_nmos 0 0 ;
    ORIGIN 0 0 ;
    SIZE 228.64 BY 9.385 ;
    PIN in 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 12.135 6.685 204.165 7.065 ; 
                RECT 12.135 6.095 210.145 6.475 ; 
                RECT 12.135 6.095 12.515 7.065 ; 
        END 
    END in 
    PIN out1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 60.355 7.275 168.285 7.655 ; 
        END 
    END out1 
    PIN out2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 36.435 7.865 192.205 8.245 ; 
        END 
    END out2 
    PIN out3 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 12.515 8.455 216.125 8.835 ; 
        END 
    END out3 
    PIN s 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.55 228.02 2.55 ; 
            LAYER Metal2 ;
                RECT 0.62 0.55 228.02 2.55 ; 
        END 
    END s 
    PIN b 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 228.61 0.33 ; 
                RECT 0.03 9.055 228.61 9.355 ; 
                RECT 0.03 0.33 0.33 9.055 ; 
                RECT 228.31 0.33 228.61 9.055 ; 
        END 
    END b 
    OBS 
        LAYER Metal1 ;
            RECT 0.62 0.55 0.78 5.23 ; 
            RECT 0.62 2.73 0.78 5.23 ; 
            RECT 6.6 0.55 6.76 5.23 ; 
            RECT 6.6 2.73 6.76 5.23 ; 
            RECT 12.515 8.5 12.805 8.79 ; 
            RECT 12.58 2.73 12.74 5.23 ; 
            RECT 12.58 2.73 12.74 8.79 ; 
            RECT 18.495 6.14 18.785 6.43 ; 
            RECT 18.51 5.61 18.77 5.96 ; 
            RECT 18.56 0.55 18.72 5.23 ; 
            RECT 18.56 2.73 18.72 5.23 ; 
            RECT 18.56 5.61 18.72 6.43 ; 
            RECT 24.475 6.73 24.765 7.02 ; 
            RECT 24.54 2.73 24.7 5.23 ; 
            RECT 24.54 2.73 24.7 7.02 ; 
            RECT 30.455 6.14 30.745 6.43 ; 
            RECT 30.47 5.61 30.73 5.96 ; 
            RECT 30.52 0.55 30.68 5.23 ; 
            RECT 30.52 2.73 30.68 5.23 ; 
            RECT 30.52 5.61 30.68 6.43 ; 
            RECT 36.435 7.91 36.725 8.2 ; 
            RECT 36.5 2.73 36.66 5.23 ; 
            RECT 36.5 2.73 36.66 8.2 ; 
            RECT 42.415 6.14 42.705 6.43 ; 
            RECT 42.43 5.61 42.69 5.96 ; 
            RECT 42.48 0.55 42.64 5.23 ; 
            RECT 42.48 2.73 42.64 5.23 ; 
            RECT 42.48 5.61 42.64 6.43 ; 
            RECT 48.395 8.5 48.685 8.79 ; 
            RECT 48.46 2.73 48.62 5.23 ; 
            RECT 48.46 2.73 48.62 8.79 ; 
            RECT 54.375 6.14 54.665 6.43 ; 
            RECT 54.39 5.61 54.65 5.96 ; 
            RECT 54.44 0.55 54.6 5.23 ; 
            RECT 54.44 2.73 54.6 5.23 ; 
            RECT 54.44 5.61 54.6 6.43 ; 
            RECT 60.355 7.32 60.645 7.61 ; 
            RECT 60.42 2.73 60.58 5.23 ; 
            RECT 60.42 2.73 60.58 7.61 ; 
            RECT 66.335 6.14 66.625 6.43 ; 
            RECT 66.35 5.61 66.61 5.96 ; 
            RECT 66.4 0.55 66.56 5.23 ; 
            RECT 66.4 2.73 66.56 5.23 ; 
            RECT 66.4 5.61 66.56 6.43 ; 
            RECT 72.315 8.5 72.605 8.79 ; 
            RECT 72.38 2.73 72.54 5.23 ; 
            RECT 72.38 2.73 72.54 8.79 ; 
            RECT 78.295 6.14 78.585 6.43 ; 
            RECT 78.31 5.61 78.57 5.96 ; 
            RECT 78.36 0.55 78.52 5.23 ; 
            RECT 78.36 2.73 78.52 5.23 ; 
            RECT 78.36 5.61 78.52 6.43 ; 
            RECT 84.275 6.73 84.565 7.02 ; 
            RECT 84.34 2.73 84.5 5.23 ; 
            RECT 84.34 2.73 84.5 7.02 ; 
            RECT 90.255 6.14 90.545 6.43 ; 
            RECT 90.27 5.61 90.53 5.96 ; 
            RECT 90.32 0.55 90.48 5.23 ; 
            RECT 90.32 2.73 90.48 5.23 ; 
            RECT 90.32 5.61 90.48 6.43 ; 
            RECT 96.235 7.91 96.525 8.2 ; 
            RECT 96.3 2.73 96.46 5.23 ; 
            RECT 96.3 2.73 96.46 8.2 ; 
            RECT 102.215 6.14 102.505 6.43 ; 
            RECT 102.23 5.61 102.49 5.96 ; 
            RECT 102.28 0.55 102.44 5.23 ; 
            RECT 102.28 2.73 102.44 5.23 ; 
            RECT 102.28 5.61 102.44 6.43 ; 
            RECT 108.195 8.5 108.485 8.79 ; 
            RECT 108.26 2.73 108.42 5.23 ; 
            RECT 108.26 2.73 108.42 8.79 ; 
            RECT 114.175 6.14 114.465 6.43 ; 
            RECT 114.19 5.61 114.45 5.96 ; 
            RECT 114.24 0.55 114.4 5.23 ; 
            RECT 114.24 2.73 114.4 5.23 ; 
            RECT 114.24 5.61 114.4 6.43 ; 
            RECT 120.155 8.5 120.445 8.79 ; 
            RECT 120.22 2.73 120.38 5.23 ; 
            RECT 120.22 2.73 120.38 8.79 ; 
            RECT 126.135 6.14 126.425 6.43 ; 
            RECT 126.15 5.61 126.41 5.96 ; 
            RECT 126.2 0.55 126.36 5.23 ; 
            RECT 126.2 2.73 126.36 5.23 ; 
            RECT 126.2 5.61 126.36 6.43 ; 
            RECT 132.115 7.91 132.405 8.2 ; 
            RECT 132.18 2.73 132.34 5.23 ; 
            RECT 132.18 2.73 132.34 8.2 ; 
            RECT 138.095 6.14 138.385 6.43 ; 
            RECT 138.11 5.61 138.37 5.96 ; 
            RECT 138.16 0.55 138.32 5.23 ; 
            RECT 138.16 2.73 138.32 5.23 ; 
            RECT 138.16 5.61 138.32 6.43 ; 
            RECT 144.075 6.73 144.365 7.02 ; 
            RECT 144.14 2.73 144.3 5.23 ; 
            RECT 144.14 2.73 144.3 7.02 ; 
            RECT 150.055 6.14 150.345 6.43 ; 
            RECT 150.07 5.61 150.33 5.96 ; 
            RECT 150.12 0.55 150.28 5.23 ; 
            RECT 150.12 2.73 150.28 5.23 ; 
            RECT 150.12 5.61 150.28 6.43 ; 
            RECT 156.035 8.5 156.325 8.79 ; 
            RECT 156.1 2.73 156.26 5.23 ; 
            RECT 156.1 2.73 156.26 8.79 ; 
            RECT 162.015 6.14 162.305 6.43 ; 
            RECT 162.03 5.61 162.29 5.96 ; 
            RECT 162.08 0.55 162.24 5.23 ; 
            RECT 162.08 2.73 162.24 5.23 ; 
            RECT 162.08 5.61 162.24 6.43 ; 
            RECT 167.995 7.32 168.285 7.61 ; 
            RECT 168.06 2.73 168.22 5.23 ; 
            RECT 168.06 2.73 168.22 7.61 ; 
            RECT 173.975 6.14 174.265 6.43 ; 
            RECT 173.99 5.61 174.25 5.96 ; 
            RECT 174.04 0.55 174.2 5.23 ; 
            RECT 174.04 2.73 174.2 5.23 ; 
            RECT 174.04 5.61 174.2 6.43 ; 
            RECT 179.955 8.5 180.245 8.79 ; 
            RECT 180.02 2.73 180.18 5.23 ; 
            RECT 180.02 2.73 180.18 8.79 ; 
            RECT 185.935 6.14 186.225 6.43 ; 
            RECT 185.95 5.61 186.21 5.96 ; 
            RECT 186 0.55 186.16 5.23 ; 
            RECT 186 2.73 186.16 5.23 ; 
            RECT 186 5.61 186.16 6.43 ; 
            RECT 191.915 7.91 192.205 8.2 ; 
            RECT 191.98 2.73 192.14 5.23 ; 
            RECT 191.98 2.73 192.14 8.2 ; 
            RECT 197.895 6.14 198.185 6.43 ; 
            RECT 197.91 5.61 198.17 5.96 ; 
            RECT 197.96 0.55 198.12 5.23 ; 
            RECT 197.96 2.73 198.12 5.23 ; 
            RECT 197.96 5.61 198.12 6.43 ; 
            RECT 203.875 6.73 204.165 7.02 ; 
            RECT 203.94 2.73 204.1 5.23 ; 
            RECT 203.94 2.73 204.1 7.02 ; 
            RECT 209.855 6.14 210.145 6.43 ; 
            RECT 209.87 5.61 210.13 5.96 ; 
            RECT 209.92 0.55 210.08 5.23 ; 
            RECT 209.92 2.73 210.08 5.23 ; 
            RECT 209.92 5.61 210.08 6.43 ; 
            RECT 215.835 8.5 216.125 8.79 ; 
            RECT 215.9 2.73 216.06 5.23 ; 
            RECT 215.9 2.73 216.06 8.79 ; 
            RECT 221.88 0.55 222.04 5.23 ; 
            RECT 221.88 2.73 222.04 5.23 ; 
            RECT 227.86 0.55 228.02 5.23 ; 
            RECT 227.86 2.73 228.02 5.23 ; 
    END 
END mirror_nmos 
END LIBRARY 

