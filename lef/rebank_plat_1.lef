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
                RECT 0.145 1.275 0.315 1.615 ; 
                RECT 0.145 1.955 0.545 2.465 ; 
                RECT 0.260 1.275 0.775 1.445 ; 
                RECT 0.490 1.445 0.660 2.300 ; 
                RECT 0.605 1.615 0.775 1.785 ; 
                RECT 0.605 1.955 0.775 2.295 ; 
                RECT 1.525 0.255 1.810 1.275 ; 
                RECT 1.755 0.255 1.925 0.935 ; 
                RECT 1.755 1.105 2.155 1.275 ; 
        END 
    END D 
    PIN P 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.410 1.535 1.580 1.865 ; 
                RECT 1.525 1.615 2.155 1.785 ; 
                RECT 1.985 1.445 2.155 1.615 ; 
        END 
    END P 
    PIN PB 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.145 0.425 0.315 1.105 ; 
                RECT 0.295 0.935 0.625 1.105 ; 
        END 
    END PB 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 4.055 2.125 4.225 2.295 ; 
                RECT 4.170 0.415 4.340 0.745 ; 
                RECT 4.170 1.630 4.340 2.300 ; 
                RECT 4.285 0.425 4.455 1.105 ; 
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
            RECT 0.490 0.300 0.660 0.765 ; 
            RECT 0.605 0.595 0.775 0.765 ; 
            RECT 0.950 0.300 1.120 0.765 ; 
            RECT 0.950 1.275 1.120 2.465 ; 
            RECT 1.065 0.255 1.235 0.935 ; 
            RECT 1.065 1.105 1.235 1.615 ; 
            RECT 1.065 1.785 1.235 2.465 ; 
            RECT 1.180 0.425 1.350 1.275 ; 
            RECT 1.525 2.090 1.695 2.420 ; 
            RECT 1.640 2.125 2.155 2.295 ; 
            RECT 2.100 0.300 2.270 0.630 ; 
            RECT 2.100 2.090 2.270 2.420 ; 
            RECT 2.215 0.425 2.385 0.595 ; 
            RECT 2.330 1.025 2.500 1.355 ; 
            RECT 2.445 0.935 2.615 1.275 ; 
            RECT 2.445 1.615 2.960 1.785 ; 
            RECT 2.675 0.000 2.845 0.610 ; 
            RECT 2.675 2.110 2.845 2.720 ; 
            RECT 2.790 0.935 2.960 1.615 ; 
            RECT 2.905 0.935 3.420 1.105 ; 
            RECT 3.020 1.955 3.190 2.295 ; 
            RECT 3.135 0.255 3.305 0.745 ; 
            RECT 3.135 1.615 3.305 2.300 ; 
            RECT 3.250 0.255 3.535 0.765 ; 
            RECT 3.250 1.000 3.420 1.330 ; 
            RECT 3.250 1.615 3.535 2.295 ; 
            RECT 3.710 0.000 3.880 0.895 ; 
            RECT 3.710 1.480 3.880 2.720 ; 
            RECT 3.745 1.080 4.075 1.250 ; 
            RECT 3.825 1.105 3.995 1.275 ; 
        LAYER met1 ;
            RECT 0.545 0.565 1.065 0.795 ; 
            RECT 0.775 0.395 2.445 0.625 ; 
            RECT 1.005 2.095 2.675 2.325 ; 
            RECT 2.385 1.075 4.055 1.305 ; 
            RECT 2.385 1.585 2.675 2.155 ; 
            RECT 2.845 1.245 3.135 2.325 ; 
            RECT 3.075 2.095 3.595 2.325 ; 
            RECT 3.305 0.395 4.055 0.625 ; 
            RECT 3.305 0.905 3.595 1.135 ; 
            RECT 3.765 0.565 4.055 1.135 ; 
    END 
END rebank_plat_1 
END LIBRARY 

