# written by pllgen layout designs/lo_pll.toml
VERSION 5.8 ; 
MACRO pfd ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 52.99 BY 8.86 ;
    PIN ref 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.51 4.275 1.23 4.475 ; 
        END 
    END ref 
    PIN div 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 51.76 4.275 52.48 4.475 ; 
        END 
    END div 
    PIN enable 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.545 4.275 51.445 4.475 ; 
        END 
    END enable 
    PIN ref_pfd 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 3.595 3.335 10.035 3.535 ; 
        END 
    END ref_pfd 
    PIN div_pfd 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 42.955 4.745 50.215 4.945 ; 
        END 
    END div_pfd 
    PIN up 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 17.535 2.865 27.255 3.065 ; 
        END 
    END up 
    PIN upb 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 18.96 3.335 19.68 3.535 ; 
        END 
    END upb 
    PIN dn 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 26.145 3.335 36.275 3.535 ; 
        END 
    END dn 
    PIN dnb 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 34.13 2.865 34.85 3.065 ; 
        END 
    END dnb 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.255 8.32 52.735 8.62 ; 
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
            RECT 0.355 0.33 52.635 8.32 ; 
        LAYER Metal2 ;
            RECT 0.315 2.865 3.475 3.065 ; 
            RECT 4.415 2.865 10.855 3.065 ; 
            RECT 11.795 2.865 15.775 3.065 ; 
            RECT 29.835 2.865 32.585 3.065 ; 
            RECT 35.575 2.865 39.965 3.065 ; 
            RECT 40.495 2.865 43.655 3.065 ; 
            RECT 45.005 2.865 47.345 3.065 ; 
            RECT 49.515 2.865 52.675 3.065 ; 
            RECT 13.025 3.335 17.415 3.535 ; 
            RECT 22.045 3.335 24.385 3.535 ; 
            RECT 37.215 3.335 41.195 3.535 ; 
            RECT 42.135 3.335 48.575 3.535 ; 
            RECT 5.645 4.745 7.985 4.945 ; 
            RECT 9.335 4.745 12.495 4.945 ; 
            RECT 22.455 4.745 29.715 4.945 ; 
            RECT 7.285 5.215 45.705 5.415 ; 
            RECT 20.815 5.685 32.175 5.885 ; 
            RECT 23.685 3.805 28.485 4.005 ; 
    END 
END pfd 
END LIBRARY 

