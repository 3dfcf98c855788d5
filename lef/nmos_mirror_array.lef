# written by pllgen layout designs/lo_pll.toml
VERSION 5.8 ; 
MACRO nmos_mirror_array ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 107.58 BY 24.455 ;
    PIN gate 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.74 1.9 1.95 23.945 ; 
                RECT 105.63 1.9 105.84 23.945 ; 
        END 
    END gate 
    PIN reference 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.33 1.9 1.54 23.945 ; 
                RECT 106.04 1.9 106.25 23.945 ; 
        END 
    END reference 
    PIN replica 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.92 1.9 1.13 23.945 ; 
                RECT 106.45 1.9 106.66 23.945 ; 
        END 
    END replica 
    PIN output 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.51 1.9 0.72 23.945 ; 
                RECT 106.86 1.9 107.07 23.945 ; 
        END 
    END output 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 107.55 0.33 ; 
                RECT 0.03 24.125 107.55 24.425 ; 
                RECT 0.03 0.33 0.33 24.125 ; 
                RECT 107.25 0.33 107.55 24.125 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 2.13 0.83 105.45 23.905 ; 
        LAYER Metal2 ;
            RECT 0.035 1.945 107.545 23.9 ; 
    END 
END nmos_mirror_array 
END LIBRARY 

