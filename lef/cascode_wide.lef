VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO cascode_wide ; 
    CLASS BLOCK  ;
    FOREIGN cascode_wide 0 0 ;
    ORIGIN 0 0 ;
    SIZE 75.52 BY 22.41 ;
    PIN in 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal3 ;
                RECT 1.14 5.14 1.52 20.045 ; 
        END 
    END in 
    PIN out1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 37.16 20.3 40.72 20.68 ; 
        END 
    END out1 
    PIN vbias 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal3 ;
                RECT 0.55 5.73 0.93 19.455 ; 
        END 
    END vbias 
    PIN s 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.98 0.55 74.9 1.55 ; 
            LAYER Metal2 ;
                RECT 2.98 0.55 74.9 1.55 ; 
        END 
    END s 
    PIN b 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 75.49 0.33 ; 
                RECT 0.03 22.08 75.49 22.38 ; 
                RECT 0.03 0.33 0.33 22.08 ; 
                RECT 75.19 0.33 75.49 22.08 ; 
        END 
    END b 
    OBS 
        LAYER Metal1 ;
            RECT 2.98 0.55 3.14 4.23 ; 
            RECT 2.98 1.73 3.14 4.23 ; 
            RECT 8.96 0.55 9.12 4.23 ; 
            RECT 8.96 1.73 9.12 4.23 ; 
            RECT 14.875 6.91 15.165 7.2 ; 
            RECT 14.94 1.73 15.1 4.23 ; 
            RECT 14.94 1.73 15.1 7.2 ; 
            RECT 20.855 5.14 21.145 5.43 ; 
            RECT 20.87 4.61 21.13 4.96 ; 
            RECT 20.92 0.55 21.08 4.23 ; 
            RECT 20.92 1.73 21.08 4.23 ; 
            RECT 20.92 4.61 21.08 5.43 ; 
            RECT 26.835 7.5 27.125 7.79 ; 
            RECT 26.9 1.73 27.06 4.23 ; 
            RECT 26.9 1.73 27.06 7.79 ; 
            RECT 32.51 20.935 32.8 21.225 ; 
            RECT 32.575 8.255 32.735 18.255 ; 
            RECT 32.575 8.255 32.735 21.225 ; 
            RECT 32.88 0.55 33.04 4.23 ; 
            RECT 32.88 1.73 33.04 4.23 ; 
            RECT 33.2 19.165 33.49 19.455 ; 
            RECT 33.215 18.635 33.475 18.985 ; 
            RECT 33.265 18.635 33.425 19.455 ; 
            RECT 33.89 19.755 34.18 20.045 ; 
            RECT 33.955 8.255 34.115 18.255 ; 
            RECT 33.955 8.255 34.115 20.045 ; 
            RECT 35.27 20.935 35.56 21.225 ; 
            RECT 35.335 8.255 35.495 18.255 ; 
            RECT 35.335 8.255 35.495 21.225 ; 
            RECT 35.78 21.525 36.07 21.815 ; 
            RECT 35.805 5.73 36.095 6.02 ; 
            RECT 35.82 4.61 36.08 4.96 ; 
            RECT 35.845 8.255 36.005 18.255 ; 
            RECT 35.845 8.255 36.005 21.815 ; 
            RECT 35.87 4.61 36.03 6.02 ; 
            RECT 36.47 19.165 36.76 19.455 ; 
            RECT 36.485 18.635 36.745 18.985 ; 
            RECT 36.535 18.635 36.695 19.455 ; 
            RECT 37.16 20.345 37.45 20.635 ; 
            RECT 37.225 8.255 37.385 18.255 ; 
            RECT 37.225 8.255 37.385 20.635 ; 
            RECT 38.54 21.525 38.83 21.815 ; 
            RECT 38.605 8.255 38.765 18.255 ; 
            RECT 38.605 8.255 38.765 21.815 ; 
            RECT 38.795 6.32 39.085 6.61 ; 
            RECT 38.86 1.73 39.02 4.23 ; 
            RECT 38.86 1.73 39.02 6.61 ; 
            RECT 39.05 21.525 39.34 21.815 ; 
            RECT 39.115 8.255 39.275 18.255 ; 
            RECT 39.115 8.255 39.275 21.815 ; 
            RECT 39.74 19.165 40.03 19.455 ; 
            RECT 39.755 18.635 40.015 18.985 ; 
            RECT 39.805 18.635 39.965 19.455 ; 
            RECT 40.43 20.345 40.72 20.635 ; 
            RECT 40.495 8.255 40.655 18.255 ; 
            RECT 40.495 8.255 40.655 20.635 ; 
            RECT 41.81 21.525 42.1 21.815 ; 
            RECT 41.875 8.255 42.035 18.255 ; 
            RECT 41.875 8.255 42.035 21.815 ; 
            RECT 42.32 20.935 42.61 21.225 ; 
            RECT 42.385 8.255 42.545 18.255 ; 
            RECT 42.385 8.255 42.545 21.225 ; 
            RECT 43.01 19.165 43.3 19.455 ; 
            RECT 43.025 18.635 43.285 18.985 ; 
            RECT 43.075 18.635 43.235 19.455 ; 
            RECT 43.7 19.755 43.99 20.045 ; 
            RECT 43.765 8.255 43.925 18.255 ; 
            RECT 43.765 8.255 43.925 20.045 ; 
            RECT 44.84 0.55 45 4.23 ; 
            RECT 44.84 1.73 45 4.23 ; 
            RECT 45.08 20.935 45.37 21.225 ; 
            RECT 45.145 8.255 45.305 18.255 ; 
            RECT 45.145 8.255 45.305 21.225 ; 
            RECT 50.755 7.5 51.045 7.79 ; 
            RECT 50.82 1.73 50.98 4.23 ; 
            RECT 50.82 1.73 50.98 7.79 ; 
            RECT 56.735 5.14 57.025 5.43 ; 
            RECT 56.75 4.61 57.01 4.96 ; 
            RECT 56.8 0.55 56.96 4.23 ; 
            RECT 56.8 1.73 56.96 4.23 ; 
            RECT 56.8 4.61 56.96 5.43 ; 
            RECT 62.715 6.91 63.005 7.2 ; 
            RECT 62.78 1.73 62.94 4.23 ; 
            RECT 62.78 1.73 62.94 7.2 ; 
            RECT 68.76 0.55 68.92 4.23 ; 
            RECT 68.76 1.73 68.92 4.23 ; 
            RECT 74.74 0.55 74.9 4.23 ; 
            RECT 74.74 1.73 74.9 4.23 ; 
        LAYER Metal2 ;
            RECT 0.55 5.685 36.095 6.065 ; 
            RECT 0.55 19.12 43.3 19.5 ; 
            RECT 1.14 5.095 57.025 5.475 ; 
            RECT 1.14 19.71 43.99 20.09 ; 
            RECT 1.73 6.865 63.005 7.245 ; 
            RECT 1.73 20.89 45.37 21.27 ; 
            RECT 2.32 7.455 51.045 7.835 ; 
            RECT 2.32 21.48 42.1 21.86 ; 
            RECT 14.495 5.685 14.875 6.655 ; 
            RECT 14.495 5.685 36.095 6.065 ; 
            RECT 14.495 6.275 39.085 6.655 ; 
            RECT 14.875 6.865 63.005 7.245 ; 
            RECT 20.855 5.095 57.025 5.475 ; 
            RECT 26.835 7.455 51.045 7.835 ; 
            RECT 32.51 20.89 45.37 21.27 ; 
            RECT 33.2 19.12 43.3 19.5 ; 
            RECT 33.89 19.71 43.99 20.09 ; 
            RECT 35.78 21.48 42.1 21.86 ; 
        LAYER Metal3 ;
            RECT 0.595 5.73 0.885 6.02 ; 
            RECT 0.595 19.165 0.885 19.455 ; 
            RECT 1.185 5.14 1.475 5.43 ; 
            RECT 1.185 19.755 1.475 20.045 ; 
            RECT 1.73 6.91 2.11 21.225 ; 
            RECT 1.775 6.91 2.065 7.2 ; 
            RECT 1.775 20.935 2.065 21.225 ; 
            RECT 2.32 7.5 2.7 21.815 ; 
            RECT 2.365 7.5 2.655 7.79 ; 
            RECT 2.365 21.525 2.655 21.815 ; 
    END 
END cascode_wide 
END LIBRARY 

