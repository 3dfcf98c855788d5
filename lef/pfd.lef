# written by pllgen layout designs/lo_pll.toml
VERSION 5.8 ; 
MACRO pfd ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 52.99 BY 7.38 ;
    PIN ref 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.51 3.265 1.23 3.465 ; 
        END 
    END ref 
    PIN div 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 49.3 2.325 50.02 2.525 ; 
        END 
    END div 
    PIN enable 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.545 3.265 50.625 3.465 ; 
        END 
    END enable 
    PIN ref_pfd 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 3.595 2.325 10.035 2.525 ; 
        END 
    END ref_pfd 
    PIN div_pfd 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 37.215 2.795 52.675 2.995 ; 
        END 
    END div_pfd 
    PIN up 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 17.535 1.855 22.335 2.055 ; 
        END 
    END up 
    PIN upb 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 18.96 2.325 19.68 2.525 ; 
        END 
    END upb 
    PIN dn 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 21.225 2.795 35.865 2.995 ; 
        END 
    END dn 
    PIN dnb 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 35.77 2.325 36.49 2.525 ; 
        END 
    END dnb 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.255 6.84 52.735 7.14 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.255 0.03 52.735 0.33 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 0.355 0.33 52.635 6.84 ; 
        LAYER Metal2 ;
            RECT 0.315 1.855 3.475 2.055 ; 
            RECT 4.415 1.855 10.855 2.055 ; 
            RECT 11.795 1.855 15.775 2.055 ; 
            RECT 24.915 1.855 26.435 2.055 ; 
            RECT 28.195 1.855 32.585 2.055 ; 
            RECT 33.935 1.855 47.755 2.055 ; 
            RECT 49.105 1.855 52.265 2.055 ; 
            RECT 13.025 2.325 17.415 2.525 ; 
            RECT 19.995 2.325 24.795 2.525 ; 
            RECT 26.555 2.325 28.075 2.525 ; 
            RECT 36.805 2.325 43.245 2.525 ; 
            RECT 44.185 2.325 48.165 2.525 ; 
            RECT 5.645 2.795 7.985 2.995 ; 
            RECT 9.335 2.795 12.495 2.995 ; 
            RECT 7.285 3.735 47.345 3.935 ; 
            RECT 29.835 4.205 32.175 4.405 ; 
            RECT 38.035 4.205 40.375 4.405 ; 
            RECT 41.725 4.205 44.885 4.405 ; 
    END 
END pfd 
END LIBRARY 

