# written by pllgen layout designs/lo_pll.toml
VERSION 5.8 ; 
MACRO pmos_mirror_array ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 36.32 BY 21.285 ;
    PIN gate 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.11 2.885 2.32 19.995 ; 
                RECT 34 2.885 34.21 19.995 ; 
        END 
    END gate 
    PIN replica 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.7 2.885 1.91 19.995 ; 
                RECT 34.41 2.885 34.62 19.995 ; 
        END 
    END replica 
    PIN output 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.29 2.885 1.5 19.995 ; 
                RECT 34.82 2.885 35.03 19.995 ; 
        END 
    END output 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.81 0.81 35.51 1.11 ; 
                RECT 0.81 20.175 35.51 20.475 ; 
                RECT 0.81 1.11 1.11 20.175 ; 
                RECT 35.21 1.11 35.51 20.175 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 36.29 0.33 ; 
                RECT 0.03 20.955 36.29 21.255 ; 
                RECT 0.03 0.33 0.33 20.955 ; 
                RECT 35.99 0.33 36.29 20.955 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 2.5 1.61 33.82 19.955 ; 
        LAYER Metal2 ;
            RECT 0.815 2.93 35.505 19.95 ; 
    END 
END pmos_mirror_array 
END LIBRARY 

