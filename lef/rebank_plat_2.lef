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
                RECT 3.480 0.425 3.650 0.935 ; 
                RECT 3.595 0.300 3.765 1.105 ; 
                RECT 4.285 1.615 4.915 1.785 ; 
                RECT 4.630 1.630 4.800 2.300 ; 
                RECT 4.745 1.785 4.915 2.295 ; 
        END 
    END D 
    PIN P 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.675 1.615 3.075 1.785 ; 
                RECT 2.905 1.445 3.765 1.615 ; 
                RECT 3.250 1.615 3.765 1.785 ; 
        END 
    END P 
    PIN PB 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 4.630 1.000 4.800 1.330 ; 
                RECT 4.745 1.105 4.915 1.275 ; 
        END 
    END PB 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.145 1.615 0.315 2.295 ; 
                RECT 0.950 0.415 1.120 1.275 ; 
                RECT 0.950 1.630 1.120 2.300 ; 
                RECT 1.065 1.105 1.235 1.955 ; 
        END 
    END Q 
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
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 5.060 0.085 ; 
            RECT 0.000 2.635 5.060 2.805 ; 
            RECT 0.410 1.080 0.740 1.250 ; 
            RECT 0.490 0.000 0.660 0.895 ; 
            RECT 0.490 1.105 0.775 1.275 ; 
            RECT 0.490 1.480 0.660 2.720 ; 
            RECT 1.410 0.000 1.580 0.895 ; 
            RECT 1.410 1.480 1.580 2.720 ; 
            RECT 1.445 1.080 1.775 1.250 ; 
            RECT 1.525 1.105 1.695 1.275 ; 
            RECT 1.755 1.955 2.040 2.125 ; 
            RECT 1.985 0.415 2.155 0.765 ; 
            RECT 1.985 0.935 2.270 1.275 ; 
            RECT 1.985 1.630 2.155 2.300 ; 
            RECT 2.020 1.080 2.350 1.250 ; 
            RECT 2.215 1.105 2.385 1.275 ; 
            RECT 2.445 0.000 2.615 0.610 ; 
            RECT 2.445 2.110 2.615 2.720 ; 
            RECT 2.905 0.935 3.075 1.275 ; 
            RECT 3.020 0.300 3.190 0.630 ; 
            RECT 3.020 0.855 3.190 1.275 ; 
            RECT 3.020 1.955 3.190 2.420 ; 
            RECT 3.135 0.425 3.305 0.595 ; 
            RECT 3.135 1.105 3.305 1.275 ; 
            RECT 3.135 1.955 3.765 2.125 ; 
            RECT 3.595 2.090 3.765 2.420 ; 
            RECT 3.940 1.275 4.110 2.125 ; 
            RECT 4.055 0.300 4.225 0.765 ; 
            RECT 4.055 1.275 4.340 1.445 ; 
            RECT 4.055 1.955 4.225 2.465 ; 
            RECT 4.170 0.425 4.340 1.275 ; 
            RECT 4.170 2.090 4.340 2.465 ; 
            RECT 4.285 1.105 4.455 1.275 ; 
            RECT 4.285 2.125 4.455 2.465 ; 
            RECT 4.515 0.425 4.685 0.595 ; 
            RECT 4.630 0.300 4.800 0.630 ; 
        LAYER met1 ;
            RECT 0.545 1.075 1.065 1.305 ; 
            RECT 0.775 0.735 1.065 1.135 ; 
            RECT 1.005 0.565 1.295 1.135 ; 
            RECT 1.235 0.395 1.755 1.305 ; 
            RECT 1.465 1.245 1.755 2.325 ; 
            RECT 1.695 0.395 2.905 0.625 ; 
            RECT 1.695 1.075 1.985 1.305 ; 
            RECT 1.695 1.925 1.985 2.155 ; 
            RECT 1.925 0.565 2.215 0.795 ; 
            RECT 2.155 1.075 2.445 2.155 ; 
            RECT 2.385 1.925 2.905 2.155 ; 
            RECT 2.615 0.565 2.905 1.135 ; 
            RECT 2.615 2.095 4.515 2.325 ; 
            RECT 2.845 0.905 3.135 1.135 ; 
            RECT 3.075 0.395 4.745 0.625 ; 
            RECT 3.995 0.565 4.745 0.795 ; 
    END 
END rebank_plat_2 
END LIBRARY 

