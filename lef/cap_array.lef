# written by pllgen layout designs/lo_pll.toml
VERSION 5.8 ; 
MACRO cap_array ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 114 BY 123.5 ;
    PIN c1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 14.05 118.06 91.55 119.96 ; 
        END 
    END c1 
    PIN c2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 60.25 121.6 62.15 123.5 ; 
        END 
    END c2 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.6 114.52 113.4 116.42 ; 
            LAYER Metal5 ;
                RECT 0 0 114 116.42 ; 
        END 
    END vss 
    OBS 
        LAYER TopMetal1 ;
            RECT 0.6 0.6 113.4 113.4 ; 
        LAYER TopMetal2 ;
            RECT 5.6 0.6 108.4 123.5 ; 
    END 
END cap_array 
END LIBRARY 

