# written by pllgen layout designs/lo_pll.toml
VERSION 5.8 ; 
MACRO divider ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 81.66 BY 12.5 ;
    PIN clk_p 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 11.78 7.035 27.65 7.235 ; 
        END 
    END clk_p 
    PIN clk_n 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 13.42 4.215 26.01 4.415 ; 
        END 
    END clk_n 
    PIN enable 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.12 5.625 52.25 5.825 ; 
        END 
    END enable 
    PIN div 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 54.01 5.155 81.36 5.355 ; 
        END 
    END div 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 11.96 81.42 12.26 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 0.03 81.42 0.33 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 0.34 0.33 81.32 11.96 ; 
        LAYER Metal2 ;
            RECT 3.17 1.865 33.8 2.065 ; 
            RECT 34.33 1.865 36.26 2.065 ; 
            RECT 37.61 1.865 64.55 2.065 ; 
            RECT 67.13 1.865 69.88 2.065 ; 
            RECT 73.69 1.865 76.44 2.065 ; 
            RECT 76.97 1.865 79.72 2.065 ; 
            RECT 1.53 2.335 38.31 2.535 ; 
            RECT 39.25 2.335 69.47 2.535 ; 
            RECT 4.81 2.805 20.27 3.005 ; 
            RECT 22.85 2.805 27.24 3.005 ; 
            RECT 29.41 2.805 59.63 3.005 ; 
            RECT 63.85 2.805 66.6 3.005 ; 
            RECT 6.45 3.275 21.09 3.475 ; 
            RECT 24.49 3.275 30.52 3.475 ; 
            RECT 34.33 3.275 67.83 3.475 ; 
            RECT 6.86 3.745 35.85 3.945 ; 
            RECT 44.17 3.745 46.92 3.945 ; 
            RECT 47.45 3.745 50.2 3.945 ; 
            RECT 54.01 3.745 56.76 3.945 ; 
            RECT 57.29 3.745 60.04 3.945 ; 
            RECT 7.27 4.215 12.48 4.415 ; 
            RECT 27.77 4.215 54.71 4.415 ; 
            RECT 7.27 4.685 36.67 4.885 ; 
            RECT 44.17 4.685 77.67 4.885 ; 
            RECT 0.3 5.155 8.79 5.355 ; 
            RECT 9.73 5.155 14.12 5.355 ; 
            RECT 15.88 5.155 51.43 5.355 ; 
            RECT 9.73 6.095 35.44 6.295 ; 
            RECT 45.4 6.095 80.95 6.295 ; 
            RECT 11.37 6.565 17.4 6.765 ; 
            RECT 17.93 6.565 44.87 6.765 ; 
            RECT 45.81 6.565 46.92 6.765 ; 
            RECT 47.45 6.565 74.39 6.765 ; 
            RECT 35.56 7.035 71.11 7.235 ; 
            RECT 11.37 7.505 39.95 7.705 ; 
            RECT 49.09 7.505 79.31 7.705 ; 
            RECT 13.01 7.975 41.59 8.175 ; 
            RECT 14.65 8.445 48.15 8.645 ; 
            RECT 16.29 8.915 17.4 9.115 ; 
            RECT 19.57 8.915 49.79 9.115 ; 
            RECT 20.39 9.385 25.6 9.585 ; 
            RECT 26.13 9.385 27.24 9.585 ; 
            RECT 35.97 9.385 37.08 9.585 ; 
            RECT 24.49 9.855 57.99 10.055 ; 
            RECT 25.72 10.325 61.27 10.525 ; 
    END 
END divider 
END LIBRARY 

