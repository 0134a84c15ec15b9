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
                RECT 2.445 1.445 3.075 1.615 ; 
                RECT 2.905 1.615 3.305 1.785 ; 
                RECT 3.020 1.785 3.190 2.125 ; 
                RECT 3.135 1.630 3.305 2.300 ; 
                RECT 4.170 0.300 4.340 0.765 ; 
                RECT 4.285 0.425 4.455 1.275 ; 
            LAYER mcon ;
                RECT 2.905 1.615 3.075 1.785 ; 
                RECT 4.285 1.105 4.455 1.275 ; 
            LAYER met1 ;
                RECT 2.845 1.585 4.515 1.815 ; 
                RECT 4.225 1.075 4.515 1.645 ; 
        END 
    END D 
    PIN P 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 3.825 0.935 3.995 1.330 ; 
                RECT 3.940 1.105 4.110 1.275 ; 
        END 
    END P 
    PIN PB 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.905 0.935 3.075 1.275 ; 
                RECT 3.020 0.855 3.190 1.185 ; 
        END 
    END PB 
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
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.145 0.425 0.775 0.595 ; 
                RECT 0.145 1.445 0.430 1.615 ; 
                RECT 0.145 1.785 0.315 2.125 ; 
                RECT 0.260 1.615 0.545 1.955 ; 
                RECT 0.490 0.415 0.660 0.745 ; 
                RECT 0.490 1.630 0.660 2.300 ; 
            LAYER mcon ;
                RECT 0.145 0.425 0.315 0.595 ; 
                RECT 0.145 1.445 0.315 1.615 ; 
            LAYER met1 ;
                RECT 0.085 0.395 0.375 1.135 ; 
                RECT 0.085 1.415 0.835 1.645 ; 
                RECT 0.315 0.905 0.835 1.135 ; 
                RECT 0.545 1.075 0.835 1.475 ; 
        END 
    END Q 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 4.600 0.085 ; 
            RECT 0.000 2.635 4.600 2.805 ; 
            RECT 0.145 0.765 0.315 1.105 ; 
            RECT 0.260 0.935 0.660 1.275 ; 
            RECT 0.605 1.000 0.775 1.330 ; 
            RECT 0.720 1.105 1.580 1.275 ; 
            RECT 0.950 0.000 1.120 0.895 ; 
            RECT 0.950 1.480 1.120 2.720 ; 
            RECT 1.295 1.275 1.465 1.615 ; 
            RECT 1.410 0.595 1.580 1.105 ; 
            RECT 1.410 1.445 1.580 1.785 ; 
            RECT 1.525 0.415 1.695 0.765 ; 
            RECT 1.525 1.615 1.695 2.300 ; 
            RECT 1.755 0.935 1.925 1.445 ; 
            RECT 1.870 0.935 2.270 1.105 ; 
            RECT 1.870 1.275 2.040 1.785 ; 
            RECT 1.985 0.000 2.155 0.610 ; 
            RECT 1.985 1.275 2.270 1.445 ; 
            RECT 1.985 1.615 2.270 1.785 ; 
            RECT 1.985 2.110 2.155 2.720 ; 
            RECT 2.100 1.105 2.270 1.275 ; 
            RECT 2.445 0.855 2.615 1.275 ; 
            RECT 2.445 2.125 2.615 2.295 ; 
            RECT 2.560 0.255 2.730 0.630 ; 
            RECT 2.560 0.935 2.730 1.275 ; 
            RECT 2.560 2.090 2.730 2.420 ; 
            RECT 2.675 0.255 3.190 0.425 ; 
            RECT 3.020 0.425 3.190 0.595 ; 
            RECT 3.135 0.300 3.305 0.630 ; 
            RECT 3.365 0.935 3.535 1.445 ; 
            RECT 3.480 0.425 3.650 1.105 ; 
            RECT 3.480 1.275 3.650 2.295 ; 
            RECT 3.595 0.300 3.765 0.630 ; 
            RECT 3.595 1.615 3.765 2.420 ; 
            RECT 3.710 1.615 3.880 2.125 ; 
            RECT 3.825 1.615 3.995 1.955 ; 
            RECT 4.055 2.125 4.225 2.295 ; 
            RECT 4.170 2.090 4.340 2.420 ; 
        LAYER mcon ;
            RECT 0.145 -0.085 0.315 0.085 ; 
            RECT 0.145 2.635 0.315 2.805 ; 
            RECT 0.605 -0.085 0.775 0.085 ; 
            RECT 0.605 2.635 0.775 2.805 ; 
            RECT 1.065 -0.085 1.235 0.085 ; 
            RECT 1.065 2.635 1.235 2.805 ; 
            RECT 1.525 -0.085 1.695 0.085 ; 
            RECT 1.525 1.615 1.695 1.785 ; 
            RECT 1.525 2.635 1.695 2.805 ; 
            RECT 1.985 -0.085 2.155 0.085 ; 
            RECT 1.985 1.615 2.155 1.785 ; 
            RECT 1.985 2.635 2.155 2.805 ; 
            RECT 2.445 -0.085 2.615 0.085 ; 
            RECT 2.445 0.935 2.615 1.105 ; 
            RECT 2.445 2.125 2.615 2.295 ; 
            RECT 2.445 2.635 2.615 2.805 ; 
            RECT 2.905 -0.085 3.075 0.085 ; 
            RECT 2.905 2.635 3.075 2.805 ; 
            RECT 3.365 -0.085 3.535 0.085 ; 
            RECT 3.365 2.635 3.535 2.805 ; 
            RECT 3.595 0.425 3.765 0.595 ; 
            RECT 3.825 -0.085 3.995 0.085 ; 
            RECT 3.825 2.635 3.995 2.805 ; 
            RECT 4.055 2.125 4.225 2.295 ; 
            RECT 4.285 -0.085 4.455 0.085 ; 
            RECT 4.285 2.635 4.455 2.805 ; 
        LAYER met1 ;
            RECT 1.005 0.395 1.295 2.325 ; 
            RECT 1.235 0.395 3.135 0.625 ; 
            RECT 1.235 2.095 2.215 2.325 ; 
            RECT 1.465 0.905 1.755 1.815 ; 
            RECT 1.695 0.905 2.675 1.135 ; 
            RECT 1.925 1.585 2.215 2.155 ; 
            RECT 2.385 2.095 4.285 2.325 ; 
            RECT 2.845 0.565 3.825 0.795 ; 
            RECT 3.535 0.395 3.825 0.625 ; 
    END 
END rebank_plat_1 
END LIBRARY 

