VERSION 5.8 ; 
MACRO rebank_dpgen_1 
    CLASS CORE  ;
    FOREIGN rebank_dpgen_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 6.440 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN CLK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.675 0.935 2.845 1.330 ; 
                RECT 3.940 0.300 4.110 0.630 ; 
                RECT 4.055 0.425 4.225 0.595 ; 
                RECT 4.515 0.935 6.295 1.105 ; 
                RECT 5.205 1.955 5.375 2.465 ; 
                RECT 5.320 2.295 5.835 2.465 ; 
                RECT 5.665 2.125 5.835 2.295 ; 
                RECT 6.010 1.105 6.295 1.275 ; 
            LAYER met1 ;
                RECT 2.615 0.905 3.135 1.135 ; 
                RECT 2.845 0.735 4.285 0.965 ; 
                RECT 3.075 0.395 4.285 0.795 ; 
                RECT 3.995 0.905 4.745 1.135 ; 
                RECT 4.225 1.075 4.745 1.305 ; 
                RECT 5.605 2.095 6.355 2.325 ; 
                RECT 6.065 0.905 6.355 2.155 ; 
        END 
    END CLK 
    PIN P 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.490 0.935 1.005 1.105 ; 
                RECT 0.605 1.105 0.775 1.615 ; 
                RECT 0.720 1.025 0.890 1.785 ; 
                RECT 0.835 1.275 1.005 1.785 ; 
                RECT 0.950 1.615 1.580 1.785 ; 
                RECT 1.180 0.425 1.350 1.615 ; 
                RECT 1.295 0.425 1.465 0.765 ; 
                RECT 1.410 0.300 1.580 0.630 ; 
                RECT 1.410 1.630 1.580 2.300 ; 
                RECT 1.525 0.425 1.695 0.595 ; 
                RECT 1.525 1.955 1.695 2.295 ; 
        END 
    END P 
    PIN PB 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.145 0.935 0.315 1.615 ; 
                RECT 0.835 0.300 1.005 0.630 ; 
                RECT 0.835 1.980 1.005 2.310 ; 
            LAYER met1 ;
                RECT 0.085 0.395 0.375 1.135 ; 
                RECT 0.315 0.565 1.295 0.795 ; 
                RECT 0.315 1.925 0.835 2.155 ; 
                RECT 0.545 1.585 0.835 1.985 ; 
                RECT 0.545 2.095 1.065 2.325 ; 
                RECT 0.775 0.395 1.065 0.625 ; 
                RECT 0.775 1.585 1.295 1.815 ; 
                RECT 1.005 0.735 1.295 1.645 ; 
        END 
    END PB 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 6.440 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.000 6.440 1.015 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.305 6.630 2.910 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 2.480 6.440 2.960 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 6.440 0.085 ; 
            RECT 0.000 2.635 6.440 2.805 ; 
            RECT 0.375 0.000 0.545 0.610 ; 
            RECT 0.375 1.830 0.545 2.720 ; 
            RECT 1.525 0.935 1.695 1.445 ; 
            RECT 1.870 1.480 2.040 2.720 ; 
            RECT 1.985 0.000 2.155 0.610 ; 
            RECT 1.985 1.105 2.385 1.275 ; 
            RECT 2.020 1.080 2.350 1.250 ; 
            RECT 2.100 0.935 2.385 1.105 ; 
            RECT 2.215 1.275 2.500 1.445 ; 
            RECT 2.215 1.955 2.385 2.295 ; 
            RECT 2.330 1.445 2.500 2.295 ; 
            RECT 2.445 0.425 2.730 0.765 ; 
            RECT 2.445 2.125 2.615 2.465 ; 
            RECT 2.560 2.125 2.730 2.295 ; 
            RECT 2.675 0.595 3.075 0.765 ; 
            RECT 2.905 0.415 3.075 0.745 ; 
            RECT 2.905 1.615 3.075 2.300 ; 
            RECT 3.020 1.105 3.190 1.955 ; 
            RECT 3.135 1.105 3.650 1.275 ; 
            RECT 3.365 0.000 3.535 0.895 ; 
            RECT 3.365 1.275 3.995 1.445 ; 
            RECT 3.365 1.615 3.535 2.295 ; 
            RECT 3.480 2.090 3.650 2.420 ; 
            RECT 3.595 2.125 3.995 2.465 ; 
            RECT 3.710 1.445 3.880 1.785 ; 
            RECT 3.825 1.365 3.995 1.785 ; 
            RECT 3.940 1.615 4.685 1.785 ; 
            RECT 3.975 0.845 4.305 1.015 ; 
            RECT 4.055 0.935 4.340 1.105 ; 
            RECT 4.170 1.105 4.340 1.445 ; 
            RECT 4.170 2.110 4.340 2.720 ; 
            RECT 4.285 1.275 5.835 1.445 ; 
            RECT 4.400 0.300 4.570 0.630 ; 
            RECT 4.515 0.425 4.685 0.595 ; 
            RECT 4.515 2.125 4.915 2.295 ; 
            RECT 4.745 1.955 5.030 2.125 ; 
            RECT 4.860 0.255 5.030 0.630 ; 
            RECT 4.860 1.615 5.030 2.300 ; 
            RECT 4.975 0.255 5.375 0.595 ; 
            RECT 4.975 1.615 5.835 1.785 ; 
            RECT 5.090 1.445 5.835 1.615 ; 
            RECT 5.205 0.595 5.835 0.765 ; 
            RECT 5.320 0.255 5.835 0.425 ; 
            RECT 5.665 0.425 5.835 0.595 ; 
            RECT 6.010 0.000 6.180 0.610 ; 
            RECT 6.010 1.480 6.180 2.720 ; 
        LAYER met1 ;
            RECT 1.465 1.245 1.985 1.475 ; 
            RECT 1.465 2.095 4.745 2.325 ; 
            RECT 1.695 1.075 2.445 1.305 ; 
            RECT 1.695 1.925 1.985 2.155 ; 
            RECT 1.925 0.905 2.445 1.135 ; 
            RECT 2.155 0.395 2.445 0.965 ; 
            RECT 2.155 1.245 2.445 1.815 ; 
            RECT 2.385 0.395 2.675 0.625 ; 
            RECT 2.385 1.585 3.135 1.815 ; 
            RECT 2.845 1.415 3.595 1.645 ; 
            RECT 3.305 1.585 3.595 1.815 ; 
            RECT 3.765 1.415 4.055 2.155 ; 
            RECT 3.995 1.585 4.285 2.155 ; 
            RECT 4.455 0.395 5.435 0.625 ; 
            RECT 4.455 1.585 5.435 1.815 ; 
            RECT 4.915 0.565 5.435 1.645 ; 
            RECT 5.605 0.565 5.895 1.815 ; 
    END 
END rebank_dpgen_1 
END LIBRARY 

