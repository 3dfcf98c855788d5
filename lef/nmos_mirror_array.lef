# written by pllgen layout designs/lo_pll.toml
VERSION 5.8 ; 
MACRO nmos_mirror_array ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 83.46 BY 24.455 ;
    PIN gate 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.68 1.9 1.89 23.945 ; 
                RECT 81.57 1.9 81.78 23.945 ; 
        END 
    END gate 
    PIN reference 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.29 1.9 1.5 23.945 ; 
                RECT 81.96 1.9 82.17 23.945 ; 
        END 
    END reference 
    PIN replica 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.9 1.9 1.11 23.945 ; 
                RECT 82.35 1.9 82.56 23.945 ; 
        END 
    END replica 
    PIN output 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.51 1.9 0.72 23.945 ; 
                RECT 82.74 1.9 82.95 23.945 ; 
        END 
    END output 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 83.43 0.33 ; 
                RECT 0.03 24.125 83.43 24.425 ; 
                RECT 0.03 0.33 0.33 24.125 ; 
                RECT 83.13 0.33 83.43 24.125 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 2.07 0.83 81.39 23.905 ; 
        LAYER Metal2 ;
            RECT 0.035 1.945 83.425 23.9 ; 
    END 
END nmos_mirror_array 
END LIBRARY 

