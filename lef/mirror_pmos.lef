VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO mirror_pmos ; 
    CLASS BLOCK  ;
    FOREIGN mirror_pmos 0 0 ;
    ORIGIN 0 0 ;
    SIZE 282.5 BY 7.305 ;
    PIN in 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 9.325 4.395 255.275 4.775 ; 
                RECT 9.325 3.805 268.415 4.185 ; 
                RECT 9.325 3.805 9.705 4.775 ; 
        END 
    END in 
    PIN out1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 44.745 4.985 237.755 5.365 ; 
        END 
    END out1 
    PIN out2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 18.465 5.575 264.035 5.955 ; 
        END 
    END out2 
    PIN out3 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 9.705 6.165 272.795 6.545 ; 
        END 
    END out3 
    PIN s 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.01 0.76 281.49 1.76 ; 
            LAYER Metal2 ;
                RECT 1.01 0.76 281.49 1.76 ; 
        END 
    END s 
    PIN b 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 0.24 282.26 0.54 ; 
                RECT 0.24 6.765 282.26 7.065 ; 
                RECT 0.24 0.54 0.54 6.765 ; 
                RECT 281.96 0.54 282.26 6.765 ; 
        END 
    END b 
    OBS 
        LAYER Metal1 ;
            RECT 1.01 0.76 1.17 2.94 ; 
            RECT 1.01 1.94 1.17 2.94 ; 
            RECT 5.39 0.76 5.55 2.94 ; 
            RECT 5.39 1.94 5.55 2.94 ; 
            RECT 9.705 6.21 9.995 6.5 ; 
            RECT 9.77 1.94 9.93 2.94 ; 
            RECT 9.77 1.94 9.93 6.5 ; 
            RECT 14.085 3.85 14.375 4.14 ; 
            RECT 14.1 3.32 14.36 3.67 ; 
            RECT 14.15 0.76 14.31 2.94 ; 
            RECT 14.15 1.94 14.31 2.94 ; 
            RECT 14.15 3.32 14.31 4.14 ; 
            RECT 18.465 5.62 18.755 5.91 ; 
            RECT 18.53 1.94 18.69 2.94 ; 
            RECT 18.53 1.94 18.69 5.91 ; 
            RECT 22.845 3.85 23.135 4.14 ; 
            RECT 22.86 3.32 23.12 3.67 ; 
            RECT 22.91 0.76 23.07 2.94 ; 
            RECT 22.91 1.94 23.07 2.94 ; 
            RECT 22.91 3.32 23.07 4.14 ; 
            RECT 27.225 4.44 27.515 4.73 ; 
            RECT 27.29 1.94 27.45 2.94 ; 
            RECT 27.29 1.94 27.45 4.73 ; 
            RECT 31.605 3.85 31.895 4.14 ; 
            RECT 31.62 3.32 31.88 3.67 ; 
            RECT 31.67 0.76 31.83 2.94 ; 
            RECT 31.67 1.94 31.83 2.94 ; 
            RECT 31.67 3.32 31.83 4.14 ; 
            RECT 35.985 6.21 36.275 6.5 ; 
            RECT 36.05 1.94 36.21 2.94 ; 
            RECT 36.05 1.94 36.21 6.5 ; 
            RECT 40.365 3.85 40.655 4.14 ; 
            RECT 40.38 3.32 40.64 3.67 ; 
            RECT 40.43 0.76 40.59 2.94 ; 
            RECT 40.43 1.94 40.59 2.94 ; 
            RECT 40.43 3.32 40.59 4.14 ; 
            RECT 44.745 5.03 45.035 5.32 ; 
            RECT 44.81 1.94 44.97 2.94 ; 
            RECT 44.81 1.94 44.97 5.32 ; 
            RECT 49.125 3.85 49.415 4.14 ; 
            RECT 49.14 3.32 49.4 3.67 ; 
            RECT 49.19 0.76 49.35 2.94 ; 
            RECT 49.19 1.94 49.35 2.94 ; 
            RECT 49.19 3.32 49.35 4.14 ; 
            RECT 53.505 6.21 53.795 6.5 ; 
            RECT 53.57 1.94 53.73 2.94 ; 
            RECT 53.57 1.94 53.73 6.5 ; 
            RECT 57.885 3.85 58.175 4.14 ; 
            RECT 57.9 3.32 58.16 3.67 ; 
            RECT 57.95 0.76 58.11 2.94 ; 
            RECT 57.95 1.94 58.11 2.94 ; 
            RECT 57.95 3.32 58.11 4.14 ; 
            RECT 62.265 5.62 62.555 5.91 ; 
            RECT 62.33 1.94 62.49 2.94 ; 
            RECT 62.33 1.94 62.49 5.91 ; 
            RECT 66.645 3.85 66.935 4.14 ; 
            RECT 66.66 3.32 66.92 3.67 ; 
            RECT 66.71 0.76 66.87 2.94 ; 
            RECT 66.71 1.94 66.87 2.94 ; 
            RECT 66.71 3.32 66.87 4.14 ; 
            RECT 71.025 6.21 71.315 6.5 ; 
            RECT 71.09 1.94 71.25 2.94 ; 
            RECT 71.09 1.94 71.25 6.5 ; 
            RECT 75.405 3.85 75.695 4.14 ; 
            RECT 75.42 3.32 75.68 3.67 ; 
            RECT 75.47 0.76 75.63 2.94 ; 
            RECT 75.47 1.94 75.63 2.94 ; 
            RECT 75.47 3.32 75.63 4.14 ; 
            RECT 79.785 5.62 80.075 5.91 ; 
            RECT 79.85 1.94 80.01 2.94 ; 
            RECT 79.85 1.94 80.01 5.91 ; 
            RECT 84.165 3.85 84.455 4.14 ; 
            RECT 84.18 3.32 84.44 3.67 ; 
            RECT 84.23 0.76 84.39 2.94 ; 
            RECT 84.23 1.94 84.39 2.94 ; 
            RECT 84.23 3.32 84.39 4.14 ; 
            RECT 88.545 6.21 88.835 6.5 ; 
            RECT 88.61 1.94 88.77 2.94 ; 
            RECT 88.61 1.94 88.77 6.5 ; 
            RECT 92.925 3.85 93.215 4.14 ; 
            RECT 92.94 3.32 93.2 3.67 ; 
            RECT 92.99 0.76 93.15 2.94 ; 
            RECT 92.99 1.94 93.15 2.94 ; 
            RECT 92.99 3.32 93.15 4.14 ; 
            RECT 97.305 4.44 97.595 4.73 ; 
            RECT 97.37 1.94 97.53 2.94 ; 
            RECT 97.37 1.94 97.53 4.73 ; 
            RECT 101.685 3.85 101.975 4.14 ; 
            RECT 101.7 3.32 101.96 3.67 ; 
            RECT 101.75 0.76 101.91 2.94 ; 
            RECT 101.75 1.94 101.91 2.94 ; 
            RECT 101.75 3.32 101.91 4.14 ; 
            RECT 106.065 5.03 106.355 5.32 ; 
            RECT 106.13 1.94 106.29 2.94 ; 
            RECT 106.13 1.94 106.29 5.32 ; 
            RECT 110.445 3.85 110.735 4.14 ; 
            RECT 110.46 3.32 110.72 3.67 ; 
            RECT 110.51 0.76 110.67 2.94 ; 
            RECT 110.51 1.94 110.67 2.94 ; 
            RECT 110.51 3.32 110.67 4.14 ; 
            RECT 114.825 6.21 115.115 6.5 ; 
            RECT 114.89 1.94 115.05 2.94 ; 
            RECT 114.89 1.94 115.05 6.5 ; 
            RECT 119.205 3.85 119.495 4.14 ; 
            RECT 119.22 3.32 119.48 3.67 ; 
            RECT 119.27 0.76 119.43 2.94 ; 
            RECT 119.27 1.94 119.43 2.94 ; 
            RECT 119.27 3.32 119.43 4.14 ; 
            RECT 123.585 5.62 123.875 5.91 ; 
            RECT 123.65 1.94 123.81 2.94 ; 
            RECT 123.65 1.94 123.81 5.91 ; 
            RECT 127.965 3.85 128.255 4.14 ; 
            RECT 127.98 3.32 128.24 3.67 ; 
            RECT 128.03 0.76 128.19 2.94 ; 
            RECT 128.03 1.94 128.19 2.94 ; 
            RECT 128.03 3.32 128.19 4.14 ; 
            RECT 132.345 6.21 132.635 6.5 ; 
            RECT 132.41 1.94 132.57 2.94 ; 
            RECT 132.41 1.94 132.57 6.5 ; 
            RECT 136.725 3.85 137.015 4.14 ; 
            RECT 136.74 3.32 137 3.67 ; 
            RECT 136.79 0.76 136.95 2.94 ; 
            RECT 136.79 1.94 136.95 2.94 ; 
            RECT 136.79 3.32 136.95 4.14 ; 
            RECT 141.105 6.21 141.395 6.5 ; 
            RECT 141.17 1.94 141.33 2.94 ; 
            RECT 141.17 1.94 141.33 6.5 ; 
            RECT 145.485 3.85 145.775 4.14 ; 
            RECT 145.5 3.32 145.76 3.67 ; 
            RECT 145.55 0.76 145.71 2.94 ; 
            RECT 145.55 1.94 145.71 2.94 ; 
            RECT 145.55 3.32 145.71 4.14 ; 
            RECT 149.865 6.21 150.155 6.5 ; 
            RECT 149.93 1.94 150.09 2.94 ; 
            RECT 149.93 1.94 150.09 6.5 ; 
            RECT 154.245 3.85 154.535 4.14 ; 
            RECT 154.26 3.32 154.52 3.67 ; 
            RECT 154.31 0.76 154.47 2.94 ; 
            RECT 154.31 1.94 154.47 2.94 ; 
            RECT 154.31 3.32 154.47 4.14 ; 
            RECT 158.625 5.62 158.915 5.91 ; 
            RECT 158.69 1.94 158.85 2.94 ; 
            RECT 158.69 1.94 158.85 5.91 ; 
            RECT 163.005 3.85 163.295 4.14 ; 
            RECT 163.02 3.32 163.28 3.67 ; 
            RECT 163.07 0.76 163.23 2.94 ; 
            RECT 163.07 1.94 163.23 2.94 ; 
            RECT 163.07 3.32 163.23 4.14 ; 
            RECT 167.385 6.21 167.675 6.5 ; 
            RECT 167.45 1.94 167.61 2.94 ; 
            RECT 167.45 1.94 167.61 6.5 ; 
            RECT 171.765 3.85 172.055 4.14 ; 
            RECT 171.78 3.32 172.04 3.67 ; 
            RECT 171.83 0.76 171.99 2.94 ; 
            RECT 171.83 1.94 171.99 2.94 ; 
            RECT 171.83 3.32 171.99 4.14 ; 
            RECT 176.145 5.03 176.435 5.32 ; 
            RECT 176.21 1.94 176.37 2.94 ; 
            RECT 176.21 1.94 176.37 5.32 ; 
            RECT 180.525 3.85 180.815 4.14 ; 
            RECT 180.54 3.32 180.8 3.67 ; 
            RECT 180.59 0.76 180.75 2.94 ; 
            RECT 180.59 1.94 180.75 2.94 ; 
            RECT 180.59 3.32 180.75 4.14 ; 
            RECT 184.905 4.44 185.195 4.73 ; 
            RECT 184.97 1.94 185.13 2.94 ; 
            RECT 184.97 1.94 185.13 4.73 ; 
            RECT 189.285 3.85 189.575 4.14 ; 
            RECT 189.3 3.32 189.56 3.67 ; 
            RECT 189.35 0.76 189.51 2.94 ; 
            RECT 189.35 1.94 189.51 2.94 ; 
            RECT 189.35 3.32 189.51 4.14 ; 
            RECT 193.665 6.21 193.955 6.5 ; 
            RECT 193.73 1.94 193.89 2.94 ; 
            RECT 193.73 1.94 193.89 6.5 ; 
            RECT 198.045 3.85 198.335 4.14 ; 
            RECT 198.06 3.32 198.32 3.67 ; 
            RECT 198.11 0.76 198.27 2.94 ; 
            RECT 198.11 1.94 198.27 2.94 ; 
            RECT 198.11 3.32 198.27 4.14 ; 
            RECT 202.425 5.62 202.715 5.91 ; 
            RECT 202.49 1.94 202.65 2.94 ; 
            RECT 202.49 1.94 202.65 5.91 ; 
            RECT 206.805 3.85 207.095 4.14 ; 
            RECT 206.82 3.32 207.08 3.67 ; 
            RECT 206.87 0.76 207.03 2.94 ; 
            RECT 206.87 1.94 207.03 2.94 ; 
            RECT 206.87 3.32 207.03 4.14 ; 
            RECT 211.185 6.21 211.475 6.5 ; 
            RECT 211.25 1.94 211.41 2.94 ; 
            RECT 211.25 1.94 211.41 6.5 ; 
            RECT 215.565 3.85 215.855 4.14 ; 
            RECT 215.58 3.32 215.84 3.67 ; 
            RECT 215.63 0.76 215.79 2.94 ; 
            RECT 215.63 1.94 215.79 2.94 ; 
            RECT 215.63 3.32 215.79 4.14 ; 
            RECT 219.945 5.62 220.235 5.91 ; 
            RECT 220.01 1.94 220.17 2.94 ; 
            RECT 220.01 1.94 220.17 5.91 ; 
            RECT 224.325 3.85 224.615 4.14 ; 
            RECT 224.34 3.32 224.6 3.67 ; 
            RECT 224.39 0.76 224.55 2.94 ; 
            RECT 224.39 1.94 224.55 2.94 ; 
            RECT 224.39 3.32 224.55 4.14 ; 
            RECT 228.705 6.21 228.995 6.5 ; 
            RECT 228.77 1.94 228.93 2.94 ; 
            RECT 228.77 1.94 228.93 6.5 ; 
            RECT 233.085 3.85 233.375 4.14 ; 
            RECT 233.1 3.32 233.36 3.67 ; 
            RECT 233.15 0.76 233.31 2.94 ; 
            RECT 233.15 1.94 233.31 2.94 ; 
            RECT 233.15 3.32 233.31 4.14 ; 
            RECT 237.465 5.03 237.755 5.32 ; 
            RECT 237.53 1.94 237.69 2.94 ; 
            RECT 237.53 1.94 237.69 5.32 ; 
            RECT 241.845 3.85 242.135 4.14 ; 
            RECT 241.86 3.32 242.12 3.67 ; 
            RECT 241.91 0.76 242.07 2.94 ; 
            RECT 241.91 1.94 242.07 2.94 ; 
            RECT 241.91 3.32 242.07 4.14 ; 
            RECT 246.225 6.21 246.515 6.5 ; 
            RECT 246.29 1.94 246.45 2.94 ; 
            RECT 246.29 1.94 246.45 6.5 ; 
            RECT 250.605 3.85 250.895 4.14 ; 
            RECT 250.62 3.32 250.88 3.67 ; 
            RECT 250.67 0.76 250.83 2.94 ; 
            RECT 250.67 1.94 250.83 2.94 ; 
            RECT 250.67 3.32 250.83 4.14 ; 
            RECT 254.985 4.44 255.275 4.73 ; 
            RECT 255.05 1.94 255.21 2.94 ; 
            RECT 255.05 1.94 255.21 4.73 ; 
            RECT 259.365 3.85 259.655 4.14 ; 
            RECT 259.38 3.32 259.64 3.67 ; 
            RECT 259.43 0.76 259.59 2.94 ; 
            RECT 259.43 1.94 259.59 2.94 ; 
            RECT 259.43 3.32 259.59 4.14 ; 
            RECT 263.745 5.62 264.035 5.91 ; 
            RECT 263.81 1.94 263.97 2.94 ; 
            RECT 263.81 1.94 263.97 5.91 ; 
            RECT 268.125 3.85 268.415 4.14 ; 
            RECT 268.14 3.32 268.4 3.67 ; 
            RECT 268.19 0.76 268.35 2.94 ; 
            RECT 268.19 1.94 268.35 2.94 ; 
            RECT 268.19 3.32 268.35 4.14 ; 
            RECT 272.505 6.21 272.795 6.5 ; 
            RECT 272.57 1.94 272.73 2.94 ; 
            RECT 272.57 1.94 272.73 6.5 ; 
            RECT 276.95 0.76 277.11 2.94 ; 
            RECT 276.95 1.94 277.11 2.94 ; 
            RECT 281.33 0.76 281.49 2.94 ; 
            RECT 281.33 1.94 281.49 2.94 ; 
    END 
END mirror_pmos 
END LIBRARY 

