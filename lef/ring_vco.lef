# written by pllgen layout designs/lo_pll.toml
VERSION 5.8 ; 
MACRO ring_vco ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 194.41 BY 16.63 ;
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
                RECT 1.12 8.635 179.35 8.835 ; 
        END 
    END enable 
    PIN clk_p 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 159.575 7.225 160.295 7.425 ; 
        END 
    END clk_p 
    PIN clk_n 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 186.635 5.815 187.355 6.015 ; 
        END 
    END clk_n 
    PIN out_p 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 163.07 9.105 165.82 9.305 ; 
        END 
    END out_p 
    PIN out_n 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 190.13 8.635 192.88 8.835 ; 
        END 
    END out_n 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 16.09 194.17 16.39 ; 
        END 
    END vdd 
    PIN vdd_buffer 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 136.01 10.985 193.7 11.185 ; 
        END 
    END vdd_buffer 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 0.03 194.17 0.33 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 0.34 0.33 194.07 16.09 ; 
        LAYER Metal2 ;
            RECT 0.3 5.815 14.94 6.015 ; 
            RECT 17.93 5.815 21.5 6.015 ; 
            RECT 23.67 5.815 40.36 6.015 ; 
            RECT 56.47 5.815 72.34 6.015 ; 
            RECT 74.51 5.815 87.1 6.015 ; 
            RECT 88.45 5.815 92.02 6.015 ; 
            RECT 100.75 5.815 108.42 6.015 ; 
            RECT 109.77 5.815 117.44 6.015 ; 
            RECT 118.79 5.815 126.46 6.015 ; 
            RECT 127.81 5.815 135.48 6.015 ; 
            RECT 136.01 5.815 141.22 6.015 ; 
            RECT 145.85 5.815 155.57 6.015 ; 
            RECT 157.33 5.815 173.2 6.015 ; 
            RECT 174.55 5.815 182.63 6.015 ; 
            RECT 188.49 5.815 193.29 6.015 ; 
            RECT 3.17 6.285 96.94 6.485 ; 
            RECT 99.93 6.285 122.77 6.485 ; 
            RECT 140.93 6.285 176.07 6.485 ; 
            RECT 4.81 6.755 12.48 6.955 ; 
            RECT 32.69 6.755 47.74 6.955 ; 
            RECT 57.29 6.755 63.32 6.955 ; 
            RECT 75.33 6.755 194.11 6.955 ; 
            RECT 24.08 7.695 28.88 7.895 ; 
            RECT 58.11 7.695 61.68 7.895 ; 
            RECT 79.43 7.695 93.66 7.895 ; 
            RECT 100.34 7.695 137.53 7.895 ; 
            RECT 142.57 7.695 147.37 7.895 ; 
            RECT 148.31 7.695 169.92 7.895 ; 
            RECT 171.27 7.695 189.19 7.895 ; 
            RECT 26.13 7.225 141.63 7.425 ; 
            RECT 161.43 7.225 166.23 7.425 ; 
            RECT 167.99 7.225 185.09 7.425 ; 
            RECT 3.17 9.105 55.12 9.305 ; 
            RECT 93.78 9.105 95.71 9.305 ; 
            RECT 102.8 9.105 139.17 9.305 ; 
            RECT 1.53 9.575 180.17 9.775 ; 
            RECT 89.27 10.985 95.3 11.185 ; 
            RECT 103.21 10.985 120.31 11.185 ; 
            RECT 121.25 10.985 129.33 11.185 ; 
            RECT 109.36 10.045 133.02 10.245 ; 
            RECT 136.42 10.045 149.83 10.245 ; 
            RECT 111.82 10.515 129.74 10.715 ; 
            RECT 138.06 10.515 178.53 10.715 ; 
            RECT 117.97 8.165 131.79 8.365 ; 
            RECT 88.86 11.455 133.43 11.655 ; 
    END 
END ring_vco 
END LIBRARY 

