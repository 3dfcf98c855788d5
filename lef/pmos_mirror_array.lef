# written by pllgen layout designs/lo_pll.toml
VERSION 5.8 ; 
MACRO pmos_mirror_array ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 36.24 BY 21.285 ;
    PIN gate 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.07 2.885 2.28 19.995 ; 
                RECT 33.96 2.885 34.17 19.995 ; 
        END 
    END gate 
    PIN replica 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.68 2.885 1.89 19.995 ; 
                RECT 34.35 2.885 34.56 19.995 ; 
        END 
    END replica 
    PIN output 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.29 2.885 1.5 19.995 ; 
                RECT 34.74 2.885 34.95 19.995 ; 
        END 
    END output 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.81 0.81 35.43 1.11 ; 
                RECT 0.81 20.175 35.43 20.475 ; 
                RECT 0.81 1.11 1.11 20.175 ; 
                RECT 35.13 1.11 35.43 20.175 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 36.21 0.33 ; 
                RECT 0.03 20.955 36.21 21.255 ; 
                RECT 0.03 0.33 0.33 20.955 ; 
                RECT 35.91 0.33 36.21 20.955 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 2.46 1.61 33.78 19.955 ; 
        LAYER Metal2 ;
            RECT 0.815 2.93 35.425 19.95 ; 
    END 
END pmos_mirror_array 
END LIBRARY 

