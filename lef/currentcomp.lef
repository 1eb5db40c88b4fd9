VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO currentcomp ; 
    CLASS BLOCK  ;
    FOREIGN currentcomp 0 0 ;
    ORIGIN 0 0 ;
    SIZE 29.875 BY 9.99 ;
    PIN iin 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal3 ;
                RECT 2.825 6.485 7.925 6.865 ; 
        END 
    END iin 
    PIN en_latch 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal3 ;
                RECT 0 1.175 29.875 1.555 ; 
        END 
    END en_latch 
    PIN out 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal3 ;
                RECT 14.635 3.535 28.485 3.915 ; 
        END 
    END out 
    PIN vdd 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 6.07 29.635 6.37 ; 
                RECT 0.24 9.45 29.635 9.75 ; 
                RECT 0.24 6.37 0.54 9.45 ; 
                RECT 29.335 6.37 29.635 9.45 ; 
            LAYER Metal3 ;
                RECT 0 5.895 29.875 6.275 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.36 0.03 29.455 0.33 ; 
                RECT 0.36 3.74 29.455 4.04 ; 
                RECT 0.36 0.33 0.66 3.74 ; 
                RECT 29.155 0.33 29.455 3.74 ; 
            LAYER Metal3 ;
                RECT 0 7.075 29.875 7.455 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 0.95 0.59 1.11 1.29 ; 
            RECT 0.95 0.59 1.68 0.85 ; 
            RECT 0.95 1.03 1.11 1.29 ; 
            RECT 1.01 0.615 1.3 0.825 ; 
            RECT 1.01 8.17 1.17 8.77 ; 
            RECT 1.01 8.17 1.17 9.21 ; 
            RECT 1.01 8.95 1.68 9.21 ; 
            RECT 1.01 8.975 1.3 9.185 ; 
            RECT 1.52 0.59 1.68 1.29 ; 
            RECT 1.52 1.03 1.68 1.29 ; 
            RECT 1.52 8.17 1.68 8.77 ; 
            RECT 1.52 8.17 1.68 9.21 ; 
            RECT 1.985 7.53 2.585 7.79 ; 
            RECT 1.985 7.555 2.275 7.765 ; 
            RECT 2.045 1.615 2.645 1.875 ; 
            RECT 2.045 1.64 2.335 1.85 ; 
            RECT 2.765 7.09 2.925 8.77 ; 
            RECT 2.765 7.09 3.435 7.35 ; 
            RECT 2.765 8.17 2.925 8.77 ; 
            RECT 2.825 1.03 2.985 1.29 ; 
            RECT 2.825 1.03 2.985 2.315 ; 
            RECT 2.825 2.055 3.555 2.315 ; 
            RECT 2.825 2.08 3.115 2.29 ; 
            RECT 2.825 7.115 3.115 7.325 ; 
            RECT 3.275 7.09 3.435 8.77 ; 
            RECT 3.275 8.17 3.435 8.77 ; 
            RECT 3.325 3.785 3.615 3.995 ; 
            RECT 3.395 1.03 3.555 1.29 ; 
            RECT 3.395 1.03 3.555 2.315 ; 
            RECT 3.905 0.57 4.065 2.44 ; 
            RECT 3.905 0.57 6.105 0.83 ; 
            RECT 3.905 1.01 4.065 2.44 ; 
            RECT 3.905 7.97 4.065 8.77 ; 
            RECT 3.905 7.97 4.065 9.21 ; 
            RECT 3.905 8.95 6.105 9.21 ; 
            RECT 4.145 2.82 4.745 3.08 ; 
            RECT 4.145 2.845 4.435 3.055 ; 
            RECT 4.145 7.33 4.745 7.59 ; 
            RECT 4.145 7.355 4.435 7.565 ; 
            RECT 4.415 0.57 4.575 2.44 ; 
            RECT 4.415 1.01 4.575 2.44 ; 
            RECT 4.415 7.97 4.575 8.77 ; 
            RECT 4.415 7.97 4.575 9.21 ; 
            RECT 4.86 3.26 5.15 3.52 ; 
            RECT 4.86 3.285 5.15 3.495 ; 
            RECT 4.86 6.89 5.15 7.15 ; 
            RECT 4.86 6.915 5.15 7.125 ; 
            RECT 4.925 1.01 5.085 2.44 ; 
            RECT 4.925 1.01 5.085 3.52 ; 
            RECT 4.925 6.89 5.085 8.77 ; 
            RECT 4.925 7.97 5.085 8.77 ; 
            RECT 5.36 0.595 5.65 0.805 ; 
            RECT 5.36 8.975 5.65 9.185 ; 
            RECT 5.435 0.57 5.595 2.44 ; 
            RECT 5.435 1.01 5.595 2.44 ; 
            RECT 5.435 7.97 5.595 8.77 ; 
            RECT 5.435 7.97 5.595 9.21 ; 
            RECT 5.86 6.115 6.15 6.325 ; 
            RECT 5.945 0.57 6.105 2.44 ; 
            RECT 5.945 1.01 6.105 2.44 ; 
            RECT 5.945 7.97 6.105 8.77 ; 
            RECT 5.945 7.97 6.105 9.21 ; 
            RECT 6.455 0.03 7.185 0.85 ; 
            RECT 6.455 0.59 6.615 1.29 ; 
            RECT 6.455 0.59 7.185 0.85 ; 
            RECT 6.455 1.03 6.615 1.29 ; 
            RECT 6.515 8.465 6.675 8.77 ; 
            RECT 6.515 8.465 6.675 9.21 ; 
            RECT 6.515 8.95 7.185 9.21 ; 
            RECT 6.515 8.95 7.185 9.75 ; 
            RECT 7.025 0.59 7.185 1.29 ; 
            RECT 7.025 1.03 7.185 1.29 ; 
            RECT 7.025 8.465 7.185 8.77 ; 
            RECT 7.025 8.465 7.185 9.21 ; 
            RECT 7.575 7.825 8.175 8.085 ; 
            RECT 7.635 1.665 8.235 1.925 ; 
            RECT 7.635 1.69 7.925 1.9 ; 
            RECT 7.635 7.85 7.925 8.06 ; 
            RECT 8.355 7.385 8.515 8.77 ; 
            RECT 8.355 7.385 9.025 7.645 ; 
            RECT 8.355 8.465 8.515 8.77 ; 
            RECT 8.415 1.03 8.575 1.29 ; 
            RECT 8.415 1.03 8.575 2.365 ; 
            RECT 8.415 2.105 9.145 2.365 ; 
            RECT 8.415 2.13 8.705 2.34 ; 
            RECT 8.415 7.41 8.705 7.62 ; 
            RECT 8.865 7.385 9.025 8.77 ; 
            RECT 8.865 8.465 9.025 8.77 ; 
            RECT 8.985 1.03 9.145 1.29 ; 
            RECT 8.985 1.03 9.145 2.365 ; 
            RECT 9.495 0.03 10.225 0.85 ; 
            RECT 9.495 0.59 9.655 1.29 ; 
            RECT 9.495 0.59 10.225 0.85 ; 
            RECT 9.495 1.03 9.655 1.29 ; 
            RECT 9.495 8.49 9.655 8.75 ; 
            RECT 9.495 8.49 9.655 9.19 ; 
            RECT 9.495 8.93 10.225 9.19 ; 
            RECT 9.495 8.93 10.225 9.75 ; 
            RECT 10.065 0.59 10.225 1.29 ; 
            RECT 10.065 1.03 10.225 1.29 ; 
            RECT 10.065 8.49 10.225 8.75 ; 
            RECT 10.065 8.49 10.225 9.19 ; 
            RECT 10.675 1.615 11.275 1.875 ; 
            RECT 10.675 1.64 10.965 1.85 ; 
            RECT 10.675 7.885 11.275 8.145 ; 
            RECT 10.675 7.91 10.965 8.12 ; 
            RECT 11.455 1.03 11.615 1.29 ; 
            RECT 11.455 1.03 11.615 2.315 ; 
            RECT 11.455 2.055 12.185 2.315 ; 
            RECT 11.455 2.08 11.745 2.29 ; 
            RECT 11.455 7.445 11.615 8.75 ; 
            RECT 11.455 7.445 12.185 7.705 ; 
            RECT 11.455 7.47 11.745 7.68 ; 
            RECT 11.455 8.49 11.615 8.75 ; 
            RECT 12.025 1.03 12.185 1.29 ; 
            RECT 12.025 1.03 12.185 2.315 ; 
            RECT 12.025 7.445 12.185 8.75 ; 
            RECT 12.025 8.49 12.185 8.75 ; 
            RECT 12.535 0.03 13.205 0.83 ; 
            RECT 12.535 0.57 12.695 1.55 ; 
            RECT 12.535 0.57 13.205 0.83 ; 
            RECT 12.535 1.01 12.695 1.55 ; 
            RECT 12.535 7.69 12.695 8.77 ; 
            RECT 12.535 7.69 12.695 9.21 ; 
            RECT 12.535 8.95 13.205 9.21 ; 
            RECT 12.535 8.95 13.205 9.75 ; 
            RECT 12.775 1.93 13.375 2.19 ; 
            RECT 12.775 1.955 13.065 2.165 ; 
            RECT 12.775 7.05 13.375 7.31 ; 
            RECT 12.775 7.075 13.065 7.285 ; 
            RECT 13.045 0.57 13.205 1.55 ; 
            RECT 13.045 1.01 13.205 1.55 ; 
            RECT 13.045 7.69 13.205 8.77 ; 
            RECT 13.045 7.69 13.205 9.21 ; 
            RECT 13.555 1.01 13.715 1.55 ; 
            RECT 13.555 1.01 13.715 2.63 ; 
            RECT 13.555 2.37 14.225 2.63 ; 
            RECT 13.555 2.395 13.845 2.605 ; 
            RECT 13.555 6.61 13.715 8.77 ; 
            RECT 13.555 6.61 14.225 6.87 ; 
            RECT 13.555 6.635 13.845 6.845 ; 
            RECT 13.555 7.69 13.715 8.77 ; 
            RECT 14.065 1.01 14.225 1.55 ; 
            RECT 14.065 1.01 14.225 2.63 ; 
            RECT 14.065 6.61 14.225 8.77 ; 
            RECT 14.065 7.69 14.225 8.77 ; 
            RECT 14.575 0.59 14.735 1.29 ; 
            RECT 14.575 0.59 15.305 0.85 ; 
            RECT 14.575 0.615 14.865 0.825 ; 
            RECT 14.575 1.03 14.735 1.29 ; 
            RECT 14.635 8.47 14.795 8.77 ; 
            RECT 14.635 8.47 14.795 9.21 ; 
            RECT 14.635 8.95 15.305 9.21 ; 
            RECT 14.635 8.975 14.925 9.185 ; 
            RECT 14.875 7.83 15.475 8.09 ; 
            RECT 14.935 1.615 15.535 1.875 ; 
            RECT 15.135 1.64 15.425 1.85 ; 
            RECT 15.135 7.855 15.425 8.065 ; 
            RECT 15.145 0.59 15.305 1.29 ; 
            RECT 15.145 1.03 15.305 1.29 ; 
            RECT 15.145 8.47 15.305 8.77 ; 
            RECT 15.145 8.47 15.305 9.21 ; 
            RECT 15.655 7.39 15.815 8.77 ; 
            RECT 15.655 7.39 16.325 7.65 ; 
            RECT 15.655 8.47 15.815 8.77 ; 
            RECT 15.715 1.03 15.875 1.29 ; 
            RECT 15.715 1.03 15.875 2.315 ; 
            RECT 15.715 2.055 16.445 2.315 ; 
            RECT 15.715 2.08 16.005 2.29 ; 
            RECT 15.715 7.415 16.005 7.625 ; 
            RECT 16.165 7.39 16.325 8.77 ; 
            RECT 16.165 8.47 16.325 8.77 ; 
            RECT 16.285 1.03 16.445 1.29 ; 
            RECT 16.285 1.03 16.445 2.315 ; 
            RECT 16.795 0.59 16.955 1.29 ; 
            RECT 16.795 0.59 17.525 0.85 ; 
            RECT 16.795 0.615 17.085 0.825 ; 
            RECT 16.795 1.03 16.955 1.29 ; 
            RECT 16.855 8.17 17.015 8.77 ; 
            RECT 16.855 8.17 17.015 9.21 ; 
            RECT 16.855 8.95 17.525 9.21 ; 
            RECT 16.855 8.95 17.525 9.75 ; 
            RECT 17.095 7.53 17.695 7.79 ; 
            RECT 17.155 1.615 17.755 1.875 ; 
            RECT 17.295 1.64 17.585 1.85 ; 
            RECT 17.295 7.555 17.585 7.765 ; 
            RECT 17.365 0.59 17.525 1.29 ; 
            RECT 17.365 1.03 17.525 1.29 ; 
            RECT 17.365 8.17 17.525 8.77 ; 
            RECT 17.365 8.17 17.525 9.21 ; 
            RECT 17.875 7.09 18.035 8.77 ; 
            RECT 17.875 7.09 18.545 7.35 ; 
            RECT 17.875 7.115 18.165 7.325 ; 
            RECT 17.875 8.17 18.035 8.77 ; 
            RECT 17.935 1.03 18.095 1.29 ; 
            RECT 17.935 1.03 18.095 2.315 ; 
            RECT 17.935 2.055 18.665 2.315 ; 
            RECT 18.375 2.08 18.665 2.29 ; 
            RECT 18.385 7.09 18.545 8.77 ; 
            RECT 18.385 8.17 18.545 8.77 ; 
            RECT 18.505 1.03 18.665 1.29 ; 
            RECT 18.505 1.03 18.665 2.315 ; 
            RECT 19.015 0.03 19.685 0.83 ; 
            RECT 19.015 0.57 19.175 1.31 ; 
            RECT 19.015 0.57 19.685 0.83 ; 
            RECT 19.015 1.01 19.175 1.31 ; 
            RECT 19.015 8.47 19.175 8.77 ; 
            RECT 19.015 8.47 19.175 9.21 ; 
            RECT 19.015 8.95 19.685 9.21 ; 
            RECT 19.015 8.975 19.305 9.185 ; 
            RECT 19.255 1.69 19.855 1.95 ; 
            RECT 19.255 7.83 19.855 8.09 ; 
            RECT 19.515 1.715 19.805 1.925 ; 
            RECT 19.515 7.855 19.805 8.065 ; 
            RECT 19.525 0.57 19.685 1.31 ; 
            RECT 19.525 1.01 19.685 1.31 ; 
            RECT 19.525 8.47 19.685 8.77 ; 
            RECT 19.525 8.47 19.685 9.21 ; 
            RECT 20.035 1.01 20.195 1.31 ; 
            RECT 20.035 1.01 20.195 2.39 ; 
            RECT 20.035 2.13 20.705 2.39 ; 
            RECT 20.035 2.155 20.325 2.365 ; 
            RECT 20.035 7.39 20.195 8.77 ; 
            RECT 20.035 7.39 20.705 7.65 ; 
            RECT 20.035 7.415 20.325 7.625 ; 
            RECT 20.035 8.47 20.195 8.77 ; 
            RECT 20.545 1.01 20.705 1.31 ; 
            RECT 20.545 1.01 20.705 2.39 ; 
            RECT 20.545 7.39 20.705 8.77 ; 
            RECT 20.545 8.47 20.705 8.77 ; 
            RECT 21.055 0.03 21.725 0.83 ; 
            RECT 21.055 0.57 21.215 1.31 ; 
            RECT 21.055 0.57 21.725 0.83 ; 
            RECT 21.055 1.01 21.215 1.31 ; 
            RECT 21.055 8.17 21.215 8.77 ; 
            RECT 21.055 8.17 21.215 9.21 ; 
            RECT 21.055 8.95 21.725 9.21 ; 
            RECT 21.055 8.95 21.725 9.75 ; 
            RECT 21.295 1.69 21.895 1.95 ; 
            RECT 21.295 1.715 21.585 1.925 ; 
            RECT 21.295 7.53 21.895 7.79 ; 
            RECT 21.295 7.555 21.585 7.765 ; 
            RECT 21.565 0.57 21.725 1.31 ; 
            RECT 21.565 1.01 21.725 1.31 ; 
            RECT 21.565 8.17 21.725 8.77 ; 
            RECT 21.565 8.17 21.725 9.21 ; 
            RECT 22.075 1.01 22.235 1.31 ; 
            RECT 22.075 1.01 22.235 2.39 ; 
            RECT 22.075 2.13 22.745 2.39 ; 
            RECT 22.075 2.155 22.365 2.365 ; 
            RECT 22.075 7.09 22.235 8.77 ; 
            RECT 22.075 7.09 22.745 7.35 ; 
            RECT 22.075 7.115 22.365 7.325 ; 
            RECT 22.075 8.17 22.235 8.77 ; 
            RECT 22.585 1.01 22.745 1.31 ; 
            RECT 22.585 1.01 22.745 2.39 ; 
            RECT 22.585 7.09 22.745 8.77 ; 
            RECT 22.585 8.17 22.745 8.77 ; 
            RECT 23.095 0.57 23.255 1.31 ; 
            RECT 23.095 0.57 23.765 0.83 ; 
            RECT 23.095 0.595 23.385 0.805 ; 
            RECT 23.095 1.01 23.255 1.31 ; 
            RECT 23.095 8.17 23.255 8.77 ; 
            RECT 23.095 8.17 23.255 9.21 ; 
            RECT 23.095 8.95 23.765 9.21 ; 
            RECT 23.095 8.975 23.385 9.185 ; 
            RECT 23.335 1.69 23.935 1.95 ; 
            RECT 23.335 7.53 23.935 7.79 ; 
            RECT 23.595 1.715 23.885 1.925 ; 
            RECT 23.595 7.555 23.885 7.765 ; 
            RECT 23.605 0.57 23.765 1.31 ; 
            RECT 23.605 1.01 23.765 1.31 ; 
            RECT 23.605 8.17 23.765 8.77 ; 
            RECT 23.605 8.17 23.765 9.21 ; 
            RECT 24.115 1.01 24.275 1.31 ; 
            RECT 24.115 1.01 24.275 2.39 ; 
            RECT 24.115 2.13 24.785 2.39 ; 
            RECT 24.115 2.155 24.405 2.365 ; 
            RECT 24.115 7.09 24.275 8.77 ; 
            RECT 24.115 7.09 24.785 7.35 ; 
            RECT 24.115 7.115 24.405 7.325 ; 
            RECT 24.115 8.17 24.275 8.77 ; 
            RECT 24.625 1.01 24.785 1.31 ; 
            RECT 24.625 1.01 24.785 2.39 ; 
            RECT 24.625 7.09 24.785 8.77 ; 
            RECT 24.625 8.17 24.785 8.77 ; 
            RECT 25.135 0.57 25.295 1.31 ; 
            RECT 25.135 0.57 25.805 0.83 ; 
            RECT 25.135 0.595 25.425 0.805 ; 
            RECT 25.135 1.01 25.295 1.31 ; 
            RECT 25.135 8.17 25.295 8.77 ; 
            RECT 25.135 8.17 25.295 9.21 ; 
            RECT 25.135 8.95 25.805 9.21 ; 
            RECT 25.135 8.975 25.425 9.185 ; 
            RECT 25.375 1.69 25.975 1.95 ; 
            RECT 25.375 7.53 25.975 7.79 ; 
            RECT 25.635 1.715 25.925 1.925 ; 
            RECT 25.635 7.555 25.925 7.765 ; 
            RECT 25.645 0.57 25.805 1.31 ; 
            RECT 25.645 1.01 25.805 1.31 ; 
            RECT 25.645 8.17 25.805 8.77 ; 
            RECT 25.645 8.17 25.805 9.21 ; 
            RECT 26.155 1.01 26.315 1.31 ; 
            RECT 26.155 1.01 26.315 2.39 ; 
            RECT 26.155 2.13 26.825 2.39 ; 
            RECT 26.155 2.155 26.445 2.365 ; 
            RECT 26.155 7.09 26.315 8.77 ; 
            RECT 26.155 7.09 26.825 7.35 ; 
            RECT 26.155 7.115 26.445 7.325 ; 
            RECT 26.155 8.17 26.315 8.77 ; 
            RECT 26.665 1.01 26.825 1.31 ; 
            RECT 26.665 1.01 26.825 2.39 ; 
            RECT 26.665 7.09 26.825 8.77 ; 
            RECT 26.665 8.17 26.825 8.77 ; 
            RECT 27.175 0.03 27.845 0.83 ; 
            RECT 27.175 0.57 27.335 1.31 ; 
            RECT 27.175 0.57 27.845 0.83 ; 
            RECT 27.175 1.01 27.335 1.31 ; 
            RECT 27.175 8.17 27.335 8.77 ; 
            RECT 27.175 8.17 27.335 9.21 ; 
            RECT 27.175 8.95 27.845 9.21 ; 
            RECT 27.175 8.95 27.845 9.75 ; 
            RECT 27.415 1.69 28.015 1.95 ; 
            RECT 27.415 1.715 27.705 1.925 ; 
            RECT 27.415 7.53 28.015 7.79 ; 
            RECT 27.415 7.555 27.705 7.765 ; 
            RECT 27.685 0.57 27.845 1.31 ; 
            RECT 27.685 1.01 27.845 1.31 ; 
            RECT 27.685 8.17 27.845 8.77 ; 
            RECT 27.685 8.17 27.845 9.21 ; 
            RECT 28.195 1.01 28.355 1.31 ; 
            RECT 28.195 1.01 28.355 2.39 ; 
            RECT 28.195 2.13 28.865 2.39 ; 
            RECT 28.195 2.155 28.485 2.365 ; 
            RECT 28.195 7.09 28.355 8.77 ; 
            RECT 28.195 7.09 28.865 7.35 ; 
            RECT 28.195 7.115 28.485 7.325 ; 
            RECT 28.195 8.17 28.355 8.77 ; 
            RECT 28.705 1.01 28.865 1.31 ; 
            RECT 28.705 1.01 28.865 2.39 ; 
            RECT 28.705 7.09 28.865 8.77 ; 
            RECT 28.705 8.17 28.865 8.77 ; 
        LAYER Metal2 ;
            RECT 1.01 7.71 1.3 8 ; 
            RECT 1.05 0.575 1.26 9.225 ; 
            RECT 1.985 2.4 2.275 2.69 ; 
            RECT 2.025 2.4 2.235 7.805 ; 
            RECT 2.045 1.22 2.335 1.51 ; 
            RECT 2.085 1.21 2.295 1.9 ; 
            RECT 2.825 6.53 3.115 6.82 ; 
            RECT 2.865 2.04 3.075 7.365 ; 
            RECT 3.325 7.12 3.615 7.41 ; 
            RECT 3.365 3.745 3.575 7.41 ; 
            RECT 4.145 7.71 4.435 8 ; 
            RECT 4.185 2.805 4.395 8 ; 
            RECT 4.86 6.53 5.15 6.82 ; 
            RECT 4.9 3.245 5.11 7.165 ; 
            RECT 5.36 5.94 5.65 6.23 ; 
            RECT 5.36 7.12 5.65 7.41 ; 
            RECT 5.4 0.555 5.61 6.23 ; 
            RECT 5.4 7.12 5.61 9.225 ; 
            RECT 5.86 5.94 6.15 6.23 ; 
            RECT 5.9 5.805 6.11 6.495 ; 
            RECT 7.635 6.53 7.925 6.82 ; 
            RECT 7.675 1.65 7.885 8.1 ; 
            RECT 8.415 7.71 8.705 8 ; 
            RECT 8.455 2.09 8.665 8 ; 
            RECT 10.675 7.71 10.965 8 ; 
            RECT 10.715 1.6 10.925 8.16 ; 
            RECT 11.455 8.3 11.745 8.59 ; 
            RECT 11.495 2.04 11.705 8.59 ; 
            RECT 12.775 8.3 13.065 8.59 ; 
            RECT 12.815 1.915 13.025 8.59 ; 
            RECT 13.555 2.99 13.845 3.28 ; 
            RECT 13.595 2.355 13.805 6.885 ; 
            RECT 14.575 2.99 14.865 3.28 ; 
            RECT 14.615 0.575 14.825 3.28 ; 
            RECT 14.635 3.58 14.925 3.87 ; 
            RECT 14.675 3.58 14.885 9.225 ; 
            RECT 15.135 2.4 15.425 2.69 ; 
            RECT 15.175 1.6 15.385 8.105 ; 
            RECT 15.715 1.81 16.005 2.1 ; 
            RECT 15.755 1.81 15.965 7.665 ; 
            RECT 16.795 3.58 17.085 3.87 ; 
            RECT 16.835 0.575 17.045 3.87 ; 
            RECT 17.295 1.22 17.585 1.51 ; 
            RECT 17.335 1.22 17.545 7.805 ; 
            RECT 17.875 2.4 18.165 2.69 ; 
            RECT 17.915 2.4 18.125 7.365 ; 
            RECT 18.375 1.81 18.665 2.1 ; 
            RECT 18.415 1.725 18.625 2.415 ; 
            RECT 19.015 1.81 19.305 2.1 ; 
            RECT 19.055 1.81 19.265 9.225 ; 
            RECT 19.515 1.22 19.805 1.51 ; 
            RECT 19.555 1.22 19.765 8.105 ; 
            RECT 20.035 2.4 20.325 2.69 ; 
            RECT 20.035 2.99 20.325 3.28 ; 
            RECT 20.075 2.055 20.285 2.745 ; 
            RECT 20.075 2.99 20.285 7.665 ; 
            RECT 21.295 1.81 21.585 2.1 ; 
            RECT 21.335 1.675 21.545 7.805 ; 
            RECT 22.075 4.76 22.365 5.05 ; 
            RECT 22.075 5.35 22.365 5.64 ; 
            RECT 22.115 2.115 22.325 5.05 ; 
            RECT 22.115 5.35 22.325 7.365 ; 
            RECT 23.095 4.76 23.385 5.05 ; 
            RECT 23.095 5.35 23.385 5.64 ; 
            RECT 23.135 0.555 23.345 5.05 ; 
            RECT 23.135 5.35 23.345 9.225 ; 
            RECT 23.595 1.81 23.885 2.1 ; 
            RECT 23.635 1.675 23.845 7.805 ; 
            RECT 24.115 4.17 24.405 4.46 ; 
            RECT 24.155 2.115 24.365 7.365 ; 
            RECT 25.135 4.76 25.425 5.05 ; 
            RECT 25.135 5.35 25.425 5.64 ; 
            RECT 25.175 0.555 25.385 5.05 ; 
            RECT 25.175 5.35 25.385 9.225 ; 
            RECT 25.635 4.17 25.925 4.46 ; 
            RECT 25.675 1.675 25.885 7.805 ; 
            RECT 26.155 5.94 26.445 6.23 ; 
            RECT 26.155 7.12 26.445 7.41 ; 
            RECT 26.195 2.115 26.405 6.23 ; 
            RECT 26.195 6.895 26.405 7.585 ; 
            RECT 27.415 4.17 27.705 4.46 ; 
            RECT 27.455 1.675 27.665 7.805 ; 
            RECT 28.195 3.58 28.485 3.87 ; 
            RECT 28.235 2.115 28.445 7.365 ; 
        LAYER Metal3 ;
            RECT 1.01 7.665 10.965 8.045 ; 
            RECT 1.01 7.71 1.3 8 ; 
            RECT 1.985 2.355 20.325 2.735 ; 
            RECT 1.985 2.4 2.275 2.69 ; 
            RECT 2.045 1.22 2.335 1.51 ; 
            RECT 2.825 6.53 3.115 6.82 ; 
            RECT 3.325 7.12 3.615 7.41 ; 
            RECT 4.145 7.71 4.435 8 ; 
            RECT 4.86 6.53 5.15 6.82 ; 
            RECT 5.36 5.94 5.65 6.23 ; 
            RECT 5.36 7.12 5.65 7.41 ; 
            RECT 5.86 5.94 6.15 6.23 ; 
            RECT 7.635 6.53 7.925 6.82 ; 
            RECT 8.415 7.71 8.705 8 ; 
            RECT 10.675 7.71 10.965 8 ; 
            RECT 11.455 8.255 13.065 8.635 ; 
            RECT 11.455 8.3 11.745 8.59 ; 
            RECT 12.775 8.3 13.065 8.59 ; 
            RECT 13.555 2.945 20.325 3.325 ; 
            RECT 13.555 2.99 13.845 3.28 ; 
            RECT 14.575 2.99 14.865 3.28 ; 
            RECT 14.635 3.58 14.925 3.87 ; 
            RECT 15.135 2.4 15.425 2.69 ; 
            RECT 15.715 1.765 23.885 2.145 ; 
            RECT 15.715 1.81 16.005 2.1 ; 
            RECT 16.795 3.58 17.085 3.87 ; 
            RECT 17.295 1.22 17.585 1.51 ; 
            RECT 17.875 2.4 18.165 2.69 ; 
            RECT 18.375 1.81 18.665 2.1 ; 
            RECT 19.015 1.81 19.305 2.1 ; 
            RECT 19.515 1.22 19.805 1.51 ; 
            RECT 20.035 2.4 20.325 2.69 ; 
            RECT 20.035 2.99 20.325 3.28 ; 
            RECT 21.295 1.81 21.585 2.1 ; 
            RECT 22.075 4.715 25.425 5.095 ; 
            RECT 22.075 4.76 22.365 5.05 ; 
            RECT 22.075 5.305 25.425 5.685 ; 
            RECT 22.075 5.35 22.365 5.64 ; 
            RECT 23.095 4.76 23.385 5.05 ; 
            RECT 23.095 5.35 23.385 5.64 ; 
            RECT 23.595 1.81 23.885 2.1 ; 
            RECT 24.115 4.125 27.705 4.505 ; 
            RECT 24.115 4.17 24.405 4.46 ; 
            RECT 25.135 4.76 25.425 5.05 ; 
            RECT 25.135 5.35 25.425 5.64 ; 
            RECT 25.635 4.17 25.925 4.46 ; 
            RECT 26.155 5.94 26.445 6.23 ; 
            RECT 26.155 7.12 26.445 7.41 ; 
            RECT 27.415 4.17 27.705 4.46 ; 
            RECT 28.195 3.58 28.485 3.87 ; 
    END 
END currentcomp 
END LIBRARY 

