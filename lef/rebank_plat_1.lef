VERSION 5.8 ; 
MACRO rebank_plat_1 
    CLASS CORE  ;
    FOREIGN rebank_plat_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 4.600 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 3.135 1.630 3.305 2.300 ; 
                RECT 3.250 1.615 3.420 2.125 ; 
                RECT 3.365 1.445 3.535 1.785 ; 
                RECT 4.055 0.595 4.225 1.105 ; 
                RECT 4.170 0.300 4.340 1.105 ; 
                RECT 4.285 0.425 4.455 0.595 ; 
                RECT 4.285 0.765 4.455 1.105 ; 
            LAYER met1 ;
                RECT 3.305 1.075 3.595 1.645 ; 
                RECT 3.535 0.905 4.055 1.305 ; 
                RECT 3.995 0.905 4.285 1.135 ; 
        END 
    END D 
    PIN P 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 4.170 1.275 4.340 1.785 ; 
                RECT 4.285 1.445 4.455 1.615 ; 
        END 
    END P 
    PIN PB 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.905 1.105 3.305 1.275 ; 
                RECT 3.135 0.855 3.305 1.185 ; 
        END 
    END PB 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.145 0.255 0.315 0.765 ; 
                RECT 0.145 1.445 0.430 1.615 ; 
                RECT 0.145 1.785 0.315 2.465 ; 
                RECT 0.260 0.255 0.660 0.425 ; 
                RECT 0.260 0.595 0.660 0.765 ; 
                RECT 0.260 1.615 0.545 1.955 ; 
                RECT 0.260 2.295 0.775 2.465 ; 
                RECT 0.490 0.415 0.660 0.745 ; 
                RECT 0.490 1.615 0.660 2.300 ; 
                RECT 0.605 1.785 0.775 2.295 ; 
            LAYER met1 ;
                RECT 0.085 0.395 0.375 1.645 ; 
        END 
    END Q 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 4.600 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.000 4.600 1.015 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.305 4.790 2.910 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 2.480 4.600 2.960 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 4.600 0.085 ; 
            RECT 0.000 2.635 4.600 2.805 ; 
            RECT 0.375 0.935 0.775 1.105 ; 
            RECT 0.605 1.000 0.775 1.330 ; 
            RECT 0.720 1.105 1.465 1.275 ; 
            RECT 0.950 0.000 1.120 0.895 ; 
            RECT 0.950 1.480 1.120 2.720 ; 
            RECT 1.295 0.765 1.465 1.105 ; 
            RECT 1.295 1.275 1.465 1.615 ; 
            RECT 1.410 0.425 1.580 0.935 ; 
            RECT 1.410 1.445 2.270 1.785 ; 
            RECT 1.525 0.415 1.695 0.765 ; 
            RECT 1.525 1.630 1.695 2.300 ; 
            RECT 1.675 1.080 2.005 1.250 ; 
            RECT 1.755 1.105 1.925 1.275 ; 
            RECT 1.985 0.000 2.155 0.610 ; 
            RECT 1.985 2.110 2.155 2.720 ; 
            RECT 2.215 1.105 2.385 1.785 ; 
            RECT 2.330 1.105 2.500 1.445 ; 
            RECT 2.330 1.615 2.500 1.785 ; 
            RECT 2.445 0.935 2.615 1.275 ; 
            RECT 2.560 0.300 2.730 0.630 ; 
            RECT 2.560 0.855 2.730 1.275 ; 
            RECT 2.560 2.090 2.730 2.420 ; 
            RECT 2.675 0.425 3.190 0.595 ; 
            RECT 2.675 2.125 2.845 2.295 ; 
            RECT 3.135 0.300 3.305 0.630 ; 
            RECT 3.480 0.765 3.650 1.275 ; 
            RECT 3.595 0.300 3.765 1.275 ; 
            RECT 3.595 2.090 3.765 2.465 ; 
            RECT 3.710 1.105 3.880 2.465 ; 
            RECT 3.825 1.275 3.995 2.465 ; 
            RECT 4.170 2.090 4.340 2.420 ; 
            RECT 4.285 1.955 4.455 2.295 ; 
        LAYER met1 ;
            RECT 0.545 0.395 1.065 2.325 ; 
            RECT 1.005 1.245 1.295 2.325 ; 
            RECT 1.235 1.755 1.525 2.325 ; 
            RECT 1.465 0.395 1.985 1.305 ; 
            RECT 1.465 1.925 1.755 2.155 ; 
            RECT 1.695 1.245 1.985 1.645 ; 
            RECT 1.925 0.395 2.215 0.965 ; 
            RECT 1.925 1.415 2.215 2.325 ; 
            RECT 2.155 0.735 2.675 0.965 ; 
            RECT 2.155 1.585 2.445 2.155 ; 
            RECT 2.385 0.565 3.365 0.795 ; 
            RECT 2.385 0.905 2.675 1.135 ; 
            RECT 2.615 0.395 2.905 0.625 ; 
            RECT 2.615 2.095 3.595 2.325 ; 
            RECT 3.075 0.395 4.055 0.625 ; 
            RECT 3.305 1.925 4.515 2.155 ; 
            RECT 3.995 2.095 4.515 2.325 ; 
    END 
END rebank_plat_1 
END LIBRARY 

