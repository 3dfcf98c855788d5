# written by pllgen layout designs/lo_pll.toml
VERSION 5.8 ; 
MACRO ring_vco ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 241.97 BY 16.16 ;
    PIN vctrl 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 24.49 7.225 29.7 7.425 ; 
        END 
    END vctrl 
    PIN enable 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.12 9.575 226.91 9.775 ; 
        END 
    END enable 
    PIN clk_p 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 207.135 8.165 207.855 8.365 ; 
        END 
    END clk_p 
    PIN clk_n 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 234.195 5.815 234.915 6.015 ; 
        END 
    END clk_n 
    PIN out_p 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 210.63 7.695 213.38 7.895 ; 
        END 
    END out_p 
    PIN out_n 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 237.69 9.575 240.44 9.775 ; 
        END 
    END out_n 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 15.62 241.73 15.92 ; 
        END 
    END vdd 
    PIN vdd_buffer 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 183.57 10.515 241.26 10.715 ; 
        END 
    END vdd_buffer 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 0.03 241.73 0.33 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 0.34 0.33 241.63 15.62 ; 
        LAYER Metal2 ;
            RECT 0.3 5.815 102.68 6.015 ; 
            RECT 104.85 5.815 117.44 6.015 ; 
            RECT 118.79 5.815 124 6.015 ; 
            RECT 131.09 5.815 142.86 6.015 ; 
            RECT 144.21 5.815 155.98 6.015 ; 
            RECT 157.33 5.815 169.1 6.015 ; 
            RECT 170.45 5.815 182.22 6.015 ; 
            RECT 183.57 5.815 188.78 6.015 ; 
            RECT 193.41 5.815 203.13 6.015 ; 
            RECT 204.89 5.815 220.76 6.015 ; 
            RECT 222.11 5.815 230.19 6.015 ; 
            RECT 236.05 5.815 240.85 6.015 ; 
            RECT 3.17 6.285 128.1 6.485 ; 
            RECT 131.5 6.285 146.96 6.485 ; 
            RECT 147.9 6.285 173.2 6.485 ; 
            RECT 188.49 6.285 223.63 6.485 ; 
            RECT 4.81 6.755 12.48 6.955 ; 
            RECT 17.93 6.755 21.5 6.955 ; 
            RECT 23.67 6.755 40.36 6.955 ; 
            RECT 61.39 6.755 77.26 6.955 ; 
            RECT 79.43 6.755 87.1 6.955 ; 
            RECT 105.67 6.755 241.67 6.955 ; 
            RECT 32.69 7.225 52.66 7.425 ; 
            RECT 62.21 7.225 71.52 7.425 ; 
            RECT 79.84 7.225 98.17 7.425 ; 
            RECT 109.77 7.225 124.82 7.425 ; 
            RECT 131.91 7.225 163.77 7.425 ; 
            RECT 190.13 7.225 194.93 7.425 ; 
            RECT 195.87 7.225 217.48 7.425 ; 
            RECT 218.83 7.225 236.75 7.425 ; 
            RECT 24.08 8.165 29.7 8.365 ; 
            RECT 63.03 8.165 69.88 8.365 ; 
            RECT 124.94 8.165 126.87 8.365 ; 
            RECT 133.55 8.165 160.49 8.365 ; 
            RECT 208.99 8.165 213.79 8.365 ; 
            RECT 215.55 8.165 232.65 8.365 ; 
            RECT 26.13 7.695 189.19 7.895 ; 
            RECT 3.17 8.635 85.05 8.835 ; 
            RECT 119.61 8.635 126.46 8.835 ; 
            RECT 134.78 8.635 150.24 8.835 ; 
            RECT 158.15 8.635 186.73 8.835 ; 
            RECT 1.53 9.105 227.73 9.305 ; 
            RECT 80.25 10.515 86.28 10.715 ; 
            RECT 144.62 10.515 176.48 10.715 ; 
            RECT 159.79 10.045 185.09 10.245 ; 
            RECT 185.62 10.045 226.09 10.245 ; 
            RECT 119.2 10.985 173.61 11.185 ; 
            RECT 183.98 10.985 197.39 11.185 ; 
    END 
END ring_vco 
END LIBRARY 

