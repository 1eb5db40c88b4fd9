VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO cascode_regulated ; 
    CLASS BLOCK  ;
    FOREIGN cascode_regulated 0 0 ;
    ORIGIN 0 0 ;
    SIZE 103.72 BY 28.42 ;
    PIN in 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal3 ;
                RECT 0.55 5.14 0.93 19.455 ; 
        END 
    END in 
    PIN out1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 31.77 19.71 35.33 20.09 ; 
        END 
    END out1 
    PIN vbp 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal3 ;
                RECT 65.49 3.85 65.87 4.23 ; 
        END 
    END vbp 
    PIN vdd 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 67.51 0.76 102.71 1.76 ; 
                RECT 64.97 0.24 103.48 0.54 ; 
                RECT 64.97 6.22 103.48 6.52 ; 
                RECT 64.97 0.54 65.27 6.22 ; 
                RECT 103.18 0.54 103.48 6.22 ; 
        END 
    END vdd 
    PIN s 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal3 ;
                RECT 29.33 0.55 29.71 22.51 ; 
        END 
    END s 
    PIN b 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 64.12 0.33 ; 
                RECT 0.03 26.925 64.12 27.225 ; 
                RECT 0.03 0.33 0.33 26.925 ; 
                RECT 63.82 0.33 64.12 26.925 ; 
        END 
    END b 
    OBS 
        LAYER Metal1 ;
            RECT 3.57 0.55 3.73 4.23 ; 
            RECT 3.57 0.55 63.53 1.55 ; 
            RECT 3.57 1.73 3.73 4.23 ; 
            RECT 9.55 0.55 9.71 4.23 ; 
            RECT 9.55 1.73 9.71 4.23 ; 
            RECT 15.465 5.73 15.755 6.02 ; 
            RECT 15.53 1.73 15.69 4.23 ; 
            RECT 15.53 1.73 15.69 6.02 ; 
            RECT 21.445 5.14 21.735 5.43 ; 
            RECT 21.46 4.61 21.72 4.96 ; 
            RECT 21.51 0.55 21.67 4.23 ; 
            RECT 21.51 1.73 21.67 4.23 ; 
            RECT 21.51 4.61 21.67 5.43 ; 
            RECT 27.12 20.345 27.41 20.635 ; 
            RECT 27.185 7.075 27.345 17.075 ; 
            RECT 27.185 7.075 27.345 20.635 ; 
            RECT 27.425 6.32 27.715 6.61 ; 
            RECT 27.49 1.73 27.65 4.23 ; 
            RECT 27.49 1.73 27.65 6.61 ; 
            RECT 27.81 17.985 28.1 18.275 ; 
            RECT 27.825 17.455 28.085 17.805 ; 
            RECT 27.875 17.455 28.035 18.275 ; 
            RECT 28.5 19.165 28.79 19.455 ; 
            RECT 28.565 7.075 28.725 17.075 ; 
            RECT 28.565 7.075 28.725 19.455 ; 
            RECT 29.33 21.51 29.49 23.69 ; 
            RECT 29.33 21.51 37.77 22.51 ; 
            RECT 29.33 22.69 29.49 23.69 ; 
            RECT 29.88 20.345 30.17 20.635 ; 
            RECT 29.945 7.075 30.105 17.075 ; 
            RECT 29.945 7.075 30.105 20.635 ; 
            RECT 30.39 20.935 30.68 21.225 ; 
            RECT 30.455 7.075 30.615 17.075 ; 
            RECT 30.455 7.075 30.615 21.225 ; 
            RECT 30.71 21.51 30.87 23.69 ; 
            RECT 30.71 22.69 30.87 23.69 ; 
            RECT 31.08 18.575 31.37 18.865 ; 
            RECT 31.095 17.455 31.355 17.805 ; 
            RECT 31.145 17.455 31.305 18.865 ; 
            RECT 31.335 24.6 31.625 24.89 ; 
            RECT 31.35 24.07 31.61 24.42 ; 
            RECT 31.4 24.07 31.56 24.89 ; 
            RECT 31.77 19.755 32.06 20.045 ; 
            RECT 31.835 7.075 31.995 17.075 ; 
            RECT 31.835 7.075 31.995 20.045 ; 
            RECT 32.025 25.78 32.315 26.07 ; 
            RECT 32.09 22.69 32.25 23.69 ; 
            RECT 32.09 22.69 32.25 26.07 ; 
            RECT 33.15 20.935 33.44 21.225 ; 
            RECT 33.215 7.075 33.375 17.075 ; 
            RECT 33.215 7.075 33.375 21.225 ; 
            RECT 33.405 5.14 33.695 5.43 ; 
            RECT 33.42 4.61 33.68 4.96 ; 
            RECT 33.47 0.55 33.63 4.23 ; 
            RECT 33.47 1.73 33.63 4.23 ; 
            RECT 33.47 4.61 33.63 5.43 ; 
            RECT 33.47 21.51 33.63 23.69 ; 
            RECT 33.47 22.69 33.63 23.69 ; 
            RECT 33.66 20.935 33.95 21.225 ; 
            RECT 33.725 7.075 33.885 17.075 ; 
            RECT 33.725 7.075 33.885 21.225 ; 
            RECT 34.095 25.19 34.385 25.48 ; 
            RECT 34.11 24.07 34.37 24.42 ; 
            RECT 34.16 24.07 34.32 25.48 ; 
            RECT 34.35 18.575 34.64 18.865 ; 
            RECT 34.365 17.455 34.625 17.805 ; 
            RECT 34.415 17.455 34.575 18.865 ; 
            RECT 34.785 26.37 35.075 26.66 ; 
            RECT 34.85 22.69 35.01 23.69 ; 
            RECT 34.85 22.69 35.01 26.66 ; 
            RECT 35.04 19.755 35.33 20.045 ; 
            RECT 35.105 7.075 35.265 17.075 ; 
            RECT 35.105 7.075 35.265 20.045 ; 
            RECT 36.23 21.51 36.39 23.69 ; 
            RECT 36.23 22.69 36.39 23.69 ; 
            RECT 36.42 20.935 36.71 21.225 ; 
            RECT 36.485 7.075 36.645 17.075 ; 
            RECT 36.485 7.075 36.645 21.225 ; 
            RECT 36.93 20.345 37.22 20.635 ; 
            RECT 36.995 7.075 37.155 17.075 ; 
            RECT 36.995 7.075 37.155 20.635 ; 
            RECT 37.61 21.51 37.77 23.69 ; 
            RECT 37.61 22.69 37.77 23.69 ; 
            RECT 37.62 17.985 37.91 18.275 ; 
            RECT 37.635 17.455 37.895 17.805 ; 
            RECT 37.685 17.455 37.845 18.275 ; 
            RECT 38.31 19.165 38.6 19.455 ; 
            RECT 38.375 7.075 38.535 17.075 ; 
            RECT 38.375 7.075 38.535 19.455 ; 
            RECT 39.385 6.32 39.675 6.61 ; 
            RECT 39.45 1.73 39.61 4.23 ; 
            RECT 39.45 1.73 39.61 6.61 ; 
            RECT 39.69 20.345 39.98 20.635 ; 
            RECT 39.755 7.075 39.915 17.075 ; 
            RECT 39.755 7.075 39.915 20.635 ; 
            RECT 45.365 5.14 45.655 5.43 ; 
            RECT 45.38 4.61 45.64 4.96 ; 
            RECT 45.43 0.55 45.59 4.23 ; 
            RECT 45.43 1.73 45.59 4.23 ; 
            RECT 45.43 4.61 45.59 5.43 ; 
            RECT 51.345 5.73 51.635 6.02 ; 
            RECT 51.41 1.73 51.57 4.23 ; 
            RECT 51.41 1.73 51.57 6.02 ; 
            RECT 57.39 0.55 57.55 4.23 ; 
            RECT 57.39 1.73 57.55 4.23 ; 
            RECT 63.37 0.55 63.53 4.23 ; 
            RECT 63.37 1.73 63.53 4.23 ; 
            RECT 64.97 0.76 67.51 1.76 ; 
            RECT 67.51 0.76 67.67 2.94 ; 
            RECT 67.51 1.94 67.67 2.94 ; 
            RECT 71.89 0.76 72.05 2.94 ; 
            RECT 71.89 1.94 72.05 2.94 ; 
            RECT 76.205 4.44 76.495 4.73 ; 
            RECT 76.27 1.94 76.43 2.94 ; 
            RECT 76.27 1.94 76.43 4.73 ; 
            RECT 80.585 3.85 80.875 4.14 ; 
            RECT 80.6 3.32 80.86 3.67 ; 
            RECT 80.65 0.76 80.81 2.94 ; 
            RECT 80.65 1.94 80.81 2.94 ; 
            RECT 80.65 3.32 80.81 4.14 ; 
            RECT 84.965 5.03 85.255 5.32 ; 
            RECT 85.03 1.94 85.19 2.94 ; 
            RECT 85.03 1.94 85.19 5.32 ; 
            RECT 89.345 3.85 89.635 4.14 ; 
            RECT 89.36 3.32 89.62 3.67 ; 
            RECT 89.41 0.76 89.57 2.94 ; 
            RECT 89.41 1.94 89.57 2.94 ; 
            RECT 89.41 3.32 89.57 4.14 ; 
            RECT 93.725 5.62 94.015 5.91 ; 
            RECT 93.79 1.94 93.95 2.94 ; 
            RECT 93.79 1.94 93.95 5.91 ; 
            RECT 98.17 0.76 98.33 2.94 ; 
            RECT 98.17 1.94 98.33 2.94 ; 
            RECT 102.55 0.76 102.71 2.94 ; 
            RECT 102.55 1.94 102.71 2.94 ; 
            RECT 102.71 0.76 103.48 1.76 ; 
        LAYER Metal2 ;
            RECT 0.55 5.095 45.655 5.475 ; 
            RECT 0.55 19.12 38.6 19.5 ; 
            RECT 1.14 5.685 51.635 6.065 ; 
            RECT 1.14 20.3 39.98 20.68 ; 
            RECT 1.14 24.555 31.625 24.935 ; 
            RECT 1.73 6.275 39.675 6.655 ; 
            RECT 1.73 20.89 36.71 21.27 ; 
            RECT 1.73 25.145 34.385 25.525 ; 
            RECT 2.32 17.94 37.91 18.32 ; 
            RECT 2.32 25.735 32.315 26.115 ; 
            RECT 2.91 18.53 34.64 18.91 ; 
            RECT 2.91 26.325 35.075 26.705 ; 
            RECT 3.57 0.55 63.53 1.55 ; 
            RECT 15.465 5.685 51.635 6.065 ; 
            RECT 21.445 5.095 45.655 5.475 ; 
            RECT 27.12 20.3 39.98 20.68 ; 
            RECT 27.425 6.275 39.675 6.655 ; 
            RECT 27.81 17.94 37.91 18.32 ; 
            RECT 28.5 19.12 38.6 19.5 ; 
            RECT 29.33 21.51 37.77 22.51 ; 
            RECT 30.39 20.89 36.71 21.27 ; 
            RECT 31.08 18.53 34.64 18.91 ; 
            RECT 31.245 24.555 31.625 24.935 ; 
            RECT 31.935 25.735 32.315 26.115 ; 
            RECT 34.005 25.145 34.385 25.525 ; 
            RECT 34.695 26.325 35.075 26.705 ; 
            RECT 65.49 3.805 89.635 4.185 ; 
            RECT 66.08 4.985 85.255 5.365 ; 
            RECT 66.67 5.575 94.015 5.955 ; 
            RECT 67.51 0.76 102.71 1.76 ; 
            RECT 75.825 3.805 76.205 4.775 ; 
            RECT 75.825 3.805 89.635 4.185 ; 
            RECT 75.825 4.395 76.495 4.775 ; 
            RECT 84.875 4.985 85.255 5.365 ; 
            RECT 93.635 5.575 94.015 5.955 ; 
        LAYER Metal3 ;
            RECT 0.595 5.14 0.885 5.43 ; 
            RECT 0.595 19.165 0.885 19.455 ; 
            RECT 1.14 5.73 1.52 24.89 ; 
            RECT 1.185 5.73 1.475 6.02 ; 
            RECT 1.185 20.345 1.475 20.635 ; 
            RECT 1.185 24.6 1.475 24.89 ; 
            RECT 1.73 6.32 2.11 25.48 ; 
            RECT 1.775 6.32 2.065 6.61 ; 
            RECT 1.775 20.935 2.065 21.225 ; 
            RECT 1.775 25.19 2.065 25.48 ; 
            RECT 2.32 17.985 2.7 26.07 ; 
            RECT 2.32 25.69 2.7 27.83 ; 
            RECT 2.365 17.985 2.655 18.275 ; 
            RECT 2.365 25.78 2.655 26.07 ; 
            RECT 2.91 18.575 3.29 26.66 ; 
            RECT 2.91 26.28 3.29 28.42 ; 
            RECT 2.955 18.575 3.245 18.865 ; 
            RECT 2.955 26.37 3.245 26.66 ; 
            RECT 65.535 3.85 65.825 4.14 ; 
            RECT 66.08 5.03 66.46 5.41 ; 
            RECT 66.08 5.03 66.46 27.83 ; 
            RECT 66.125 5.03 66.415 5.32 ; 
            RECT 66.67 5.62 67.05 6 ; 
            RECT 66.67 5.62 67.05 28.42 ; 
            RECT 66.715 5.62 67.005 5.91 ; 
        LAYER Metal4 ;
            RECT 2.365 27.54 2.655 27.83 ; 
            RECT 2.365 27.54 66.415 27.83 ; 
            RECT 2.955 28.13 3.245 28.42 ; 
            RECT 2.955 28.13 67.005 28.42 ; 
            RECT 66.125 27.54 66.415 27.83 ; 
            RECT 66.715 28.13 67.005 28.42 ; 
    END 
END cascode_regulated 
END LIBRARY 

