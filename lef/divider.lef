# written by pllgen layout designs/lo_pll.toml
VERSION 5.8 ; 
MACRO divider ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 78.395 BY 12.78 ;
    PIN clk_p 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 9.32 6.155 22.73 6.355 ; 
        END 
    END clk_p 
    PIN clk_n 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 10.14 6.625 21.91 6.825 ; 
        END 
    END clk_n 
    PIN enable 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.12 3.335 76.03 3.535 ; 
        END 
    END enable 
    PIN div 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 77.37 2.865 78.09 3.065 ; 
        END 
    END div 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 12.24 78.14 12.54 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 0.03 78.14 0.33 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 0.34 0.33 78.04 12.24 ; 
        LAYER Metal2 ;
            RECT 2.76 2.865 29.29 3.065 ; 
            RECT 38.43 2.865 40.77 3.065 ; 
            RECT 42.53 2.865 45.28 3.065 ; 
            RECT 48.68 2.865 51.02 3.065 ; 
            RECT 52.78 2.865 55.53 3.065 ; 
            RECT 58.93 2.865 61.27 3.065 ; 
            RECT 63.03 2.865 65.78 3.065 ; 
            RECT 69.18 2.865 71.52 3.065 ; 
            RECT 73.28 2.865 76.03 3.065 ; 
            RECT 1.53 3.805 33.39 4.005 ; 
            RECT 38.84 3.805 39.95 4.005 ; 
            RECT 49.09 3.805 50.2 4.005 ; 
            RECT 59.34 3.805 60.45 4.005 ; 
            RECT 68.77 3.805 77.67 4.005 ; 
            RECT 5.63 4.275 16.99 4.475 ; 
            RECT 19.57 4.275 23.14 4.475 ; 
            RECT 27.77 4.275 31.34 4.475 ; 
            RECT 31.87 4.275 35.03 4.475 ; 
            RECT 39.25 4.275 42 4.475 ; 
            RECT 49.5 4.275 52.25 4.475 ; 
            RECT 59.75 4.275 62.5 4.475 ; 
            RECT 69.59 4.275 70.7 4.475 ; 
            RECT 6.45 4.745 10.02 4.945 ; 
            RECT 10.55 4.745 12.48 4.945 ; 
            RECT 14.24 4.745 30.93 4.945 ; 
            RECT 33.51 4.745 36.67 4.945 ; 
            RECT 70 4.745 72.75 4.945 ; 
            RECT 7.27 5.215 17.81 5.415 ; 
            RECT 22.03 5.215 26.42 5.415 ; 
            RECT 29.41 5.215 31.34 5.415 ; 
            RECT 70.82 5.215 75.62 5.415 ; 
            RECT 8.91 5.685 14.94 5.885 ; 
            RECT 17.11 5.685 21.5 5.885 ; 
            RECT 67.13 5.685 73.98 5.885 ; 
            RECT 58.52 6.155 67.42 6.355 ; 
            RECT 60.57 6.625 65.37 6.825 ; 
            RECT 15.06 7.095 31.75 7.295 ; 
            RECT 56.88 7.095 63.73 7.295 ; 
            RECT 0.3 7.565 18.22 7.765 ; 
            RECT 27.77 7.565 31.75 7.765 ; 
            RECT 48.27 7.565 57.17 7.765 ; 
            RECT 50.32 8.035 55.12 8.235 ; 
            RECT 46.63 8.505 53.48 8.705 ; 
            RECT 38.02 8.975 46.92 9.175 ; 
            RECT 40.07 9.445 44.87 9.645 ; 
            RECT 35.15 9.915 43.23 10.115 ; 
    END 
END divider 
END LIBRARY 

