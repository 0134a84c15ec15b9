VERSION 5.8 ; 
MACRO rebank_dpgen_2 
    CLASS CORE  ;
    FOREIGN rebank_dpgen_2  ;
    ORIGIN 0.000 0.000 ;
    SIZE 7.360 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN CLK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.905 0.935 3.420 1.105 ; 
                RECT 3.020 1.025 3.190 1.445 ; 
                RECT 3.135 1.105 3.305 1.445 ; 
                RECT 3.250 1.105 4.225 1.275 ; 
                RECT 4.055 0.255 4.225 1.105 ; 
                RECT 4.170 0.255 4.455 0.765 ; 
                RECT 5.320 0.855 5.490 1.185 ; 
                RECT 5.435 0.935 5.605 1.275 ; 
                RECT 5.550 1.105 7.215 1.275 ; 
                RECT 5.780 0.935 6.525 1.105 ; 
                RECT 6.010 1.000 6.180 1.445 ; 
                RECT 6.125 0.255 6.410 0.935 ; 
                RECT 6.125 1.275 6.755 1.445 ; 
                RECT 6.355 0.255 6.755 0.425 ; 
                RECT 6.355 0.765 6.755 0.935 ; 
                RECT 6.470 1.445 6.640 1.955 ; 
                RECT 6.585 0.425 6.755 0.765 ; 
                RECT 6.585 1.615 6.755 1.955 ; 
                RECT 7.045 0.935 7.215 1.105 ; 
            LAYER met1 ;
                RECT 4.225 0.565 4.745 0.795 ; 
                RECT 4.455 0.395 5.435 0.625 ; 
                RECT 4.915 0.565 5.435 0.795 ; 
                RECT 4.915 1.245 5.205 1.645 ; 
                RECT 5.145 0.735 5.435 1.645 ; 
                RECT 5.375 0.905 5.665 1.135 ; 
        END 
    END CLK 
    PIN P 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.145 1.275 0.315 1.615 ; 
                RECT 0.180 1.275 1.350 1.445 ; 
                RECT 0.260 1.445 0.430 1.615 ; 
                RECT 0.835 1.445 2.040 1.615 ; 
                RECT 0.950 1.025 1.120 1.355 ; 
                RECT 1.065 1.105 1.350 1.275 ; 
                RECT 1.640 1.615 2.040 1.785 ; 
                RECT 1.755 0.300 1.925 0.630 ; 
                RECT 1.755 1.630 1.925 2.300 ; 
            LAYER met1 ;
                RECT 0.545 1.415 0.835 1.815 ; 
                RECT 0.775 1.245 1.065 1.815 ; 
                RECT 1.005 0.395 1.295 1.475 ; 
                RECT 1.235 0.395 1.985 0.625 ; 
        END 
    END P 
    PIN PB 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.145 0.935 0.775 1.105 ; 
                RECT 0.605 0.425 0.775 0.935 ; 
                RECT 0.605 2.125 1.005 2.295 ; 
                RECT 0.720 0.300 0.890 0.765 ; 
                RECT 0.720 1.980 0.890 2.310 ; 
                RECT 0.835 1.785 1.120 2.125 ; 
            LAYER met1 ;
                RECT 0.085 0.905 0.375 2.325 ; 
                RECT 0.315 0.905 0.605 1.135 ; 
                RECT 0.315 2.095 0.835 2.325 ; 
        END 
    END PB 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 7.360 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.000 7.360 1.015 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.305 7.550 2.910 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 2.480 7.360 2.960 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 7.360 0.085 ; 
            RECT 0.000 2.635 7.360 2.805 ; 
            RECT 0.260 0.000 0.430 0.610 ; 
            RECT 0.260 1.830 0.430 2.720 ; 
            RECT 1.180 0.000 1.350 0.610 ; 
            RECT 1.295 1.830 1.465 2.720 ; 
            RECT 1.525 0.855 1.695 1.275 ; 
            RECT 1.985 0.935 2.270 1.275 ; 
            RECT 2.020 1.080 2.350 1.250 ; 
            RECT 2.215 1.480 2.385 2.720 ; 
            RECT 2.330 0.000 2.500 0.610 ; 
            RECT 2.560 1.615 3.305 1.785 ; 
            RECT 2.595 1.785 3.075 1.955 ; 
            RECT 2.675 0.255 3.305 0.765 ; 
            RECT 2.905 2.125 3.305 2.295 ; 
            RECT 3.250 0.415 3.420 0.765 ; 
            RECT 3.250 2.090 3.420 2.420 ; 
            RECT 3.515 1.445 4.225 1.615 ; 
            RECT 3.595 1.615 5.375 1.785 ; 
            RECT 3.710 0.000 3.880 0.895 ; 
            RECT 4.055 2.110 4.225 2.720 ; 
            RECT 4.400 0.935 4.570 1.445 ; 
            RECT 4.515 1.105 4.685 1.445 ; 
            RECT 4.745 0.300 4.915 0.935 ; 
            RECT 4.860 0.425 5.030 1.615 ; 
            RECT 5.090 1.785 5.260 2.125 ; 
            RECT 5.205 0.255 5.375 0.630 ; 
            RECT 5.205 1.630 5.375 2.300 ; 
            RECT 5.320 0.255 5.835 0.595 ; 
            RECT 5.550 1.445 5.835 2.295 ; 
            RECT 5.780 0.255 5.950 0.630 ; 
            RECT 5.780 1.615 5.950 2.300 ; 
            RECT 5.895 1.615 6.065 2.295 ; 
            RECT 6.010 1.615 6.295 1.955 ; 
            RECT 6.010 2.125 6.755 2.295 ; 
            RECT 6.355 2.295 6.755 2.465 ; 
            RECT 6.930 0.000 7.100 0.610 ; 
            RECT 6.930 1.480 7.100 2.720 ; 
        LAYER met1 ;
            RECT 1.465 0.905 2.215 1.135 ; 
            RECT 1.925 1.075 2.215 1.475 ; 
            RECT 2.155 0.395 2.675 0.625 ; 
            RECT 2.155 1.245 2.675 1.475 ; 
            RECT 2.385 0.565 2.675 1.305 ; 
            RECT 2.385 1.415 2.905 2.325 ; 
            RECT 2.615 0.565 2.905 1.135 ; 
            RECT 2.845 2.095 3.135 2.325 ; 
            RECT 3.075 1.415 3.365 1.815 ; 
            RECT 3.305 1.245 3.595 2.325 ; 
            RECT 3.535 1.245 3.825 1.645 ; 
            RECT 3.535 2.095 4.745 2.325 ; 
            RECT 3.765 1.245 4.745 1.475 ; 
            RECT 3.765 1.925 4.285 2.155 ; 
            RECT 3.995 1.075 4.745 1.305 ; 
            RECT 3.995 1.755 4.285 1.985 ; 
            RECT 4.455 1.415 4.745 2.155 ; 
            RECT 4.685 1.925 6.125 2.155 ; 
            RECT 4.915 2.095 5.205 2.325 ; 
            RECT 5.375 2.095 6.125 2.325 ; 
            RECT 5.605 0.395 6.125 0.625 ; 
            RECT 5.605 1.415 5.895 1.985 ; 
            RECT 5.835 0.565 6.585 1.985 ; 
            RECT 6.295 1.925 6.815 2.155 ; 
            RECT 6.525 0.565 6.815 0.795 ; 
            RECT 6.525 1.245 6.815 1.985 ; 
            RECT 6.525 2.095 6.815 2.325 ; 
    END 
END rebank_dpgen_2 
END LIBRARY 

