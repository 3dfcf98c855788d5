# written by pllgen layout designs/lo_pll.toml
VERSION 5.8 ; 
MACRO pfd ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 52.99 BY 9.23 ;
    PIN ref 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.51 4.175 1.23 4.375 ; 
        END 
    END ref 
    PIN div 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 51.76 4.175 52.48 4.375 ; 
        END 
    END div 
    PIN enable 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.545 4.175 51.445 4.375 ; 
        END 
    END enable 
    PIN ref_pfd 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 3.595 4.645 10.035 4.845 ; 
        END 
    END ref_pfd 
    PIN div_pfd 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 42.955 4.645 49.395 4.845 ; 
        END 
    END div_pfd 
    PIN up 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 17.535 2.765 27.255 2.965 ; 
        END 
    END up 
    PIN upb 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 18.96 4.645 19.68 4.845 ; 
        END 
    END upb 
    PIN dn 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 26.145 3.705 35.455 3.905 ; 
        END 
    END dn 
    PIN dnb 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 33.31 4.645 34.03 4.845 ; 
        END 
    END dnb 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.255 8.69 52.735 8.99 ; 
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
            RECT 0.355 0.33 52.635 8.69 ; 
        LAYER Metal2 ;
            RECT 0.315 2.765 3.475 2.965 ; 
            RECT 4.415 2.765 10.855 2.965 ; 
            RECT 11.795 2.765 15.775 2.965 ; 
            RECT 37.215 2.765 41.195 2.965 ; 
            RECT 42.135 2.765 48.575 2.965 ; 
            RECT 49.515 2.765 52.675 2.965 ; 
            RECT 13.025 4.645 17.415 4.845 ; 
            RECT 22.045 4.645 24.385 4.845 ; 
            RECT 29.835 4.645 32.585 4.845 ; 
            RECT 35.575 4.645 39.965 4.845 ; 
            RECT 5.645 5.115 7.985 5.315 ; 
            RECT 9.335 5.115 12.495 5.315 ; 
            RECT 22.455 5.115 29.715 5.315 ; 
            RECT 40.495 5.115 43.655 5.315 ; 
            RECT 45.005 5.115 47.345 5.315 ; 
            RECT 7.285 5.585 45.705 5.785 ; 
            RECT 20.815 6.055 32.175 6.255 ; 
            RECT 23.685 3.235 28.485 3.435 ; 
    END 
END pfd 
END LIBRARY 

