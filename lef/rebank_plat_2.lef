VERSION 5.8 ; 
MACRO rebank_plat_2 
    CLASS CORE  ;
    FOREIGN rebank_plat_2  ;
    ORIGIN 0.000 0.000 ;
    SIZE 5.060 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.145 0.425 0.775 0.595 ; 
                RECT 0.490 0.300 0.660 0.630 ; 
                RECT 1.065 1.275 1.350 1.445 ; 
                RECT 1.180 1.445 1.580 1.615 ; 
                RECT 1.410 1.615 1.580 2.125 ; 
                RECT 1.525 1.630 1.695 2.300 ; 
                RECT 1.640 1.955 1.810 2.295 ; 
            LAYER mcon ;
                RECT 0.605 0.425 0.775 0.595 ; 
                RECT 1.065 1.275 1.235 1.445 ; 
            LAYER met1 ;
                RECT 0.545 0.395 0.835 1.305 ; 
                RECT 0.775 1.075 1.295 1.305 ; 
                RECT 1.005 1.245 1.295 1.475 ; 
        END 
    END D 
    PIN P 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.145 1.105 0.430 1.275 ; 
                RECT 0.260 0.935 0.430 1.105 ; 
                RECT 0.375 0.855 0.545 1.185 ; 
        END 
    END P 
    PIN PB 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.330 0.845 1.660 1.015 ; 
                RECT 1.410 0.935 1.695 1.105 ; 
                RECT 1.525 1.105 1.695 1.275 ; 
        END 
    END PB 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 5.060 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.000 5.060 1.015 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.305 5.250 2.910 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 2.480 5.060 2.960 ; 
        END 
    END VPWR 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 4.055 0.425 4.225 0.935 ; 
                RECT 4.055 1.445 4.225 1.785 ; 
                RECT 4.055 1.955 4.225 2.125 ; 
                RECT 4.170 0.415 4.340 2.300 ; 
                RECT 4.285 0.425 4.455 0.595 ; 
                RECT 4.285 1.445 4.455 1.615 ; 
            LAYER mcon ;
                RECT 4.055 1.955 4.225 2.125 ; 
                RECT 4.285 1.445 4.455 1.615 ; 
            LAYER met1 ;
                RECT 3.765 1.585 4.515 1.815 ; 
                RECT 3.995 1.755 4.285 2.155 ; 
                RECT 4.225 1.415 4.515 1.645 ; 
        END 
    END Q 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 5.060 0.085 ; 
            RECT 0.000 2.635 5.060 2.805 ; 
            RECT 0.145 2.125 0.315 2.465 ; 
            RECT 0.260 2.295 0.660 2.465 ; 
            RECT 0.490 2.090 0.660 2.420 ; 
            RECT 0.605 1.445 0.775 1.785 ; 
            RECT 0.720 0.935 0.890 1.785 ; 
            RECT 0.835 0.935 1.120 1.105 ; 
            RECT 0.835 1.615 1.005 1.955 ; 
            RECT 0.950 0.300 1.120 0.935 ; 
            RECT 0.950 1.785 1.120 2.125 ; 
            RECT 1.065 0.425 1.235 0.595 ; 
            RECT 1.065 1.955 1.235 2.420 ; 
            RECT 1.525 0.255 1.695 0.630 ; 
            RECT 1.640 0.255 2.155 0.425 ; 
            RECT 1.870 0.935 2.615 1.105 ; 
            RECT 1.985 0.425 2.155 0.595 ; 
            RECT 1.985 1.275 3.305 1.445 ; 
            RECT 1.985 2.125 2.155 2.295 ; 
            RECT 2.100 0.300 2.270 0.630 ; 
            RECT 2.100 2.090 2.270 2.420 ; 
            RECT 2.445 1.615 3.305 1.785 ; 
            RECT 2.675 0.000 2.845 0.610 ; 
            RECT 2.675 2.110 2.845 2.720 ; 
            RECT 2.790 1.105 3.075 1.275 ; 
            RECT 2.905 1.000 3.075 1.330 ; 
            RECT 3.020 1.785 3.190 2.465 ; 
            RECT 3.135 0.415 3.305 0.745 ; 
            RECT 3.135 1.630 3.305 2.465 ; 
            RECT 3.250 0.425 3.535 0.595 ; 
            RECT 3.250 1.785 3.535 2.295 ; 
            RECT 3.595 1.105 3.995 1.275 ; 
            RECT 3.630 1.080 3.960 1.250 ; 
            RECT 3.710 0.000 3.880 0.895 ; 
            RECT 3.710 1.480 3.880 2.720 ; 
            RECT 4.550 1.080 4.880 1.250 ; 
            RECT 4.630 0.000 4.800 0.895 ; 
            RECT 4.630 1.105 4.915 1.275 ; 
            RECT 4.630 1.480 4.800 2.720 ; 
        LAYER mcon ;
            RECT 0.145 -0.085 0.315 0.085 ; 
            RECT 0.145 2.125 0.315 2.295 ; 
            RECT 0.145 2.635 0.315 2.805 ; 
            RECT 0.605 -0.085 0.775 0.085 ; 
            RECT 0.605 2.635 0.775 2.805 ; 
            RECT 1.065 -0.085 1.235 0.085 ; 
            RECT 1.065 0.425 1.235 0.595 ; 
            RECT 1.065 2.635 1.235 2.805 ; 
            RECT 1.525 -0.085 1.695 0.085 ; 
            RECT 1.525 2.635 1.695 2.805 ; 
            RECT 1.985 -0.085 2.155 0.085 ; 
            RECT 1.985 1.275 2.155 1.445 ; 
            RECT 1.985 2.125 2.155 2.295 ; 
            RECT 1.985 2.635 2.155 2.805 ; 
            RECT 2.445 -0.085 2.615 0.085 ; 
            RECT 2.445 0.935 2.615 1.105 ; 
            RECT 2.445 1.615 2.615 1.785 ; 
            RECT 2.445 2.635 2.615 2.805 ; 
            RECT 2.905 -0.085 3.075 0.085 ; 
            RECT 2.905 2.635 3.075 2.805 ; 
            RECT 3.365 -0.085 3.535 0.085 ; 
            RECT 3.365 0.425 3.535 0.595 ; 
            RECT 3.365 2.635 3.535 2.805 ; 
            RECT 3.825 -0.085 3.995 0.085 ; 
            RECT 3.825 1.105 3.995 1.275 ; 
            RECT 3.825 2.635 3.995 2.805 ; 
            RECT 4.285 -0.085 4.455 0.085 ; 
            RECT 4.285 2.635 4.455 2.805 ; 
            RECT 4.745 -0.085 4.915 0.085 ; 
            RECT 4.745 1.105 4.915 1.275 ; 
            RECT 4.745 2.635 4.915 2.805 ; 
        LAYER met1 ;
            RECT 0.085 2.095 1.065 2.325 ; 
            RECT 0.775 1.925 2.215 2.155 ; 
            RECT 1.005 0.395 1.525 0.795 ; 
            RECT 1.465 0.395 1.985 0.625 ; 
            RECT 1.695 0.565 2.215 0.795 ; 
            RECT 1.925 0.735 2.215 1.475 ; 
            RECT 1.925 2.095 2.215 2.325 ; 
            RECT 2.385 0.395 2.675 1.985 ; 
            RECT 2.615 0.395 4.055 0.625 ; 
            RECT 3.765 0.565 4.055 1.305 ; 
            RECT 3.995 0.905 4.975 1.135 ; 
            RECT 4.685 1.075 4.975 1.305 ; 
    END 
END rebank_plat_2 
END LIBRARY 

