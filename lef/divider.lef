# written by pllgen layout designs/lo_pll.toml
VERSION 5.8 ; 
MACRO divider ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 72.655 BY 12.99 ;
    PIN clk_p 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.12 4.075 23.55 4.275 ; 
        END 
    END clk_p 
    PIN clk_n 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.94 3.605 22.73 3.805 ; 
        END 
    END clk_n 
    PIN enable 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 19.16 5.955 70.29 6.155 ; 
        END 
    END enable 
    PIN div 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 71.63 2.665 72.35 2.865 ; 
        END 
    END div 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 12.45 72.4 12.75 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 0.03 72.4 0.33 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 0.34 0.33 72.3 12.45 ; 
        LAYER Metal2 ;
            RECT 0.71 2.665 9.2 2.865 ; 
            RECT 11.37 2.665 22.32 2.865 ; 
            RECT 22.85 2.665 25.6 2.865 ; 
            RECT 32.69 2.665 35.03 2.865 ; 
            RECT 36.79 2.665 39.54 2.865 ; 
            RECT 42.94 2.665 45.28 2.865 ; 
            RECT 47.04 2.665 49.79 2.865 ; 
            RECT 53.19 2.665 55.53 2.865 ; 
            RECT 57.29 2.665 60.04 2.865 ; 
            RECT 63.44 2.665 65.78 2.865 ; 
            RECT 67.54 2.665 70.29 2.865 ; 
            RECT 33.1 4.075 34.21 4.275 ; 
            RECT 43.35 4.075 44.46 4.275 ; 
            RECT 53.6 4.075 54.71 4.275 ; 
            RECT 63.03 4.075 71.93 4.275 ; 
            RECT 1.53 3.135 4.28 3.335 ; 
            RECT 5.63 3.135 12.07 3.335 ; 
            RECT 13.83 3.135 23.96 3.335 ; 
            RECT 33.51 3.135 36.26 3.335 ; 
            RECT 43.76 3.135 46.51 3.335 ; 
            RECT 54.01 3.135 56.76 3.335 ; 
            RECT 63.85 3.135 64.96 3.335 ; 
            RECT 64.26 3.605 67.01 3.805 ; 
            RECT 2.35 4.545 6.74 4.745 ; 
            RECT 8.5 4.545 16.17 4.745 ; 
            RECT 17.11 4.545 21.09 4.745 ; 
            RECT 65.08 4.545 69.88 4.745 ; 
            RECT 3.58 5.015 29.7 5.215 ; 
            RECT 61.39 5.015 68.24 5.215 ; 
            RECT 6.04 5.485 11.25 5.685 ; 
            RECT 15.88 5.485 31.34 5.685 ; 
            RECT 52.78 5.485 61.68 5.685 ; 
            RECT 9.32 5.955 16.99 6.155 ; 
            RECT 0.3 6.425 14.53 6.625 ; 
            RECT 16.29 6.425 19.04 6.625 ; 
            RECT 54.83 6.425 59.63 6.625 ; 
            RECT 15.47 6.895 17.81 7.095 ; 
            RECT 51.14 6.895 57.99 7.095 ; 
            RECT 42.53 7.365 51.43 7.565 ; 
            RECT 44.58 7.835 49.38 8.035 ; 
            RECT 40.89 8.305 47.74 8.505 ; 
            RECT 32.28 8.775 41.18 8.975 ; 
            RECT 34.33 9.245 39.13 9.445 ; 
            RECT 21.21 9.715 37.49 9.915 ; 
    END 
END divider 
END LIBRARY 

