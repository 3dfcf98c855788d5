# written by pllgen layout designs/lo_pll.toml
VERSION 5.8 ; 
MACRO ring_vco ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 211.63 BY 16.16 ;
    PIN vctrl 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 24.49 6.755 29.7 6.955 ; 
        END 
    END vctrl 
    PIN enable 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.12 8.165 196.57 8.365 ; 
        END 
    END enable 
    PIN clk_p 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 176.795 7.225 177.515 7.425 ; 
        END 
    END clk_p 
    PIN clk_n 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 203.855 5.815 204.575 6.015 ; 
        END 
    END clk_n 
    PIN out_p 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 180.29 8.635 183.04 8.835 ; 
        END 
    END out_p 
    PIN out_n 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 207.35 8.165 210.1 8.365 ; 
        END 
    END out_n 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 15.62 211.39 15.92 ; 
        END 
    END vdd 
    PIN vdd_buffer 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 153.23 10.515 210.92 10.715 ; 
        END 
    END vdd_buffer 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 0.03 211.39 0.33 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 0.34 0.33 211.29 15.62 ; 
        LAYER Metal2 ;
            RECT 0.3 5.815 14.94 6.015 ; 
            RECT 17.93 5.815 21.5 6.015 ; 
            RECT 23.67 5.815 40.36 6.015 ; 
            RECT 56.47 5.815 72.34 6.015 ; 
            RECT 74.51 5.815 87.1 6.015 ; 
            RECT 88.45 5.815 93.66 6.015 ; 
            RECT 100.75 5.815 112.52 6.015 ; 
            RECT 113.87 5.815 125.64 6.015 ; 
            RECT 126.99 5.815 138.76 6.015 ; 
            RECT 140.11 5.815 151.88 6.015 ; 
            RECT 153.23 5.815 158.44 6.015 ; 
            RECT 163.07 5.815 172.79 6.015 ; 
            RECT 174.55 5.815 190.42 6.015 ; 
            RECT 191.77 5.815 199.85 6.015 ; 
            RECT 205.71 5.815 210.51 6.015 ; 
            RECT 3.17 6.285 97.76 6.485 ; 
            RECT 101.16 6.285 116.62 6.485 ; 
            RECT 117.56 6.285 142.86 6.485 ; 
            RECT 158.15 6.285 193.29 6.485 ; 
            RECT 4.81 6.755 12.48 6.955 ; 
            RECT 32.69 6.755 47.74 6.955 ; 
            RECT 57.29 6.755 63.32 6.955 ; 
            RECT 75.33 6.755 211.33 6.955 ; 
            RECT 24.08 7.695 28.88 7.895 ; 
            RECT 58.11 7.695 61.68 7.895 ; 
            RECT 79.43 7.695 94.48 7.895 ; 
            RECT 101.57 7.695 133.43 7.895 ; 
            RECT 159.79 7.695 164.59 7.895 ; 
            RECT 165.53 7.695 187.14 7.895 ; 
            RECT 188.49 7.695 206.41 7.895 ; 
            RECT 26.13 7.225 158.85 7.425 ; 
            RECT 178.65 7.225 183.45 7.425 ; 
            RECT 185.21 7.225 202.31 7.425 ; 
            RECT 3.17 8.635 55.12 8.835 ; 
            RECT 94.6 8.635 96.53 8.835 ; 
            RECT 103.21 8.635 130.15 8.835 ; 
            RECT 1.53 9.575 197.39 9.775 ; 
            RECT 89.27 9.105 96.12 9.305 ; 
            RECT 104.44 9.105 119.9 9.305 ; 
            RECT 127.81 9.105 156.39 9.305 ; 
            RECT 114.28 10.515 146.14 10.715 ; 
            RECT 129.45 10.045 154.75 10.245 ; 
            RECT 155.28 10.045 195.75 10.245 ; 
            RECT 88.86 10.985 143.27 11.185 ; 
            RECT 153.64 10.985 167.05 11.185 ; 
    END 
END ring_vco 
END LIBRARY 

