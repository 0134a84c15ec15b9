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
                RECT 2.560 0.935 2.730 1.785 ; 
                RECT 2.675 0.255 2.960 0.595 ; 
                RECT 2.675 0.765 2.845 1.445 ; 
                RECT 2.675 1.615 2.845 1.785 ; 
                RECT 2.790 0.595 2.960 1.445 ; 
                RECT 2.905 0.255 3.075 0.425 ; 
                RECT 2.905 0.935 3.190 1.445 ; 
                RECT 3.135 0.935 3.420 1.275 ; 
                RECT 3.365 1.105 4.225 1.275 ; 
                RECT 4.055 0.425 4.225 1.105 ; 
                RECT 4.170 0.425 4.340 0.765 ; 
                RECT 4.285 0.300 4.455 0.630 ; 
                RECT 5.240 0.935 5.835 1.105 ; 
                RECT 6.125 2.125 6.525 2.465 ; 
                RECT 6.355 1.275 6.525 1.615 ; 
                RECT 6.470 0.855 6.640 1.615 ; 
                RECT 6.470 1.955 6.640 2.465 ; 
                RECT 6.585 0.935 6.755 1.275 ; 
                RECT 6.585 1.445 6.755 2.295 ; 
                RECT 6.700 1.105 7.215 1.275 ; 
                RECT 7.045 0.935 7.215 1.105 ; 
            LAYER mcon ;
                RECT 2.675 0.425 2.845 0.595 ; 
                RECT 3.135 0.935 3.305 1.105 ; 
                RECT 4.285 0.425 4.455 0.595 ; 
                RECT 5.665 0.935 5.835 1.105 ; 
                RECT 6.125 2.125 6.295 2.295 ; 
                RECT 6.355 1.275 6.525 1.445 ; 
                RECT 7.045 0.935 7.215 1.105 ; 
            LAYER met1 ;
                RECT 2.385 0.395 2.675 1.135 ; 
                RECT 2.615 0.395 2.905 0.625 ; 
                RECT 2.615 0.905 3.365 1.135 ; 
                RECT 4.225 0.395 5.665 0.625 ; 
                RECT 5.375 0.565 6.585 0.795 ; 
                RECT 5.605 0.735 6.125 1.645 ; 
                RECT 5.835 0.395 6.125 0.625 ; 
                RECT 5.835 1.585 6.585 1.815 ; 
                RECT 6.065 0.735 6.355 0.965 ; 
                RECT 6.065 1.415 6.585 1.645 ; 
                RECT 6.065 1.755 6.355 2.325 ; 
                RECT 6.295 1.245 7.275 1.475 ; 
                RECT 6.755 0.565 7.045 0.965 ; 
                RECT 6.755 1.415 7.045 1.645 ; 
                RECT 6.985 0.735 7.275 1.305 ; 
        END 
    END CLK 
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
    PIN P 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.145 0.935 0.315 1.615 ; 
                RECT 0.180 0.845 0.510 1.015 ; 
                RECT 0.260 0.935 0.430 1.445 ; 
                RECT 0.375 1.275 1.120 1.445 ; 
                RECT 0.835 1.105 1.120 1.275 ; 
                RECT 0.950 0.855 1.120 1.185 ; 
                RECT 0.950 1.445 1.810 1.615 ; 
                RECT 1.065 0.935 1.235 1.105 ; 
                RECT 1.295 1.275 1.465 1.445 ; 
                RECT 1.525 0.425 2.155 0.595 ; 
                RECT 1.640 1.275 1.810 1.445 ; 
                RECT 1.640 1.615 1.925 1.785 ; 
                RECT 1.755 0.300 1.925 0.630 ; 
                RECT 1.755 1.630 1.925 2.300 ; 
            LAYER mcon ;
                RECT 1.065 0.935 1.235 1.105 ; 
                RECT 1.295 1.445 1.465 1.615 ; 
                RECT 1.525 0.425 1.695 0.595 ; 
            LAYER met1 ;
                RECT 1.005 0.395 1.295 1.645 ; 
                RECT 1.235 0.395 1.755 0.625 ; 
                RECT 1.235 1.415 1.525 1.645 ; 
        END 
    END P 
    PIN PB 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.605 0.425 0.775 0.595 ; 
                RECT 0.605 1.615 0.775 2.295 ; 
                RECT 0.720 0.300 0.890 0.630 ; 
                RECT 0.720 1.785 0.890 2.310 ; 
                RECT 0.835 1.785 1.120 2.125 ; 
            LAYER mcon ;
                RECT 0.605 0.425 0.775 0.595 ; 
                RECT 0.605 1.615 0.775 1.785 ; 
            LAYER met1 ;
                RECT 0.085 0.735 0.375 1.475 ; 
                RECT 0.315 0.395 0.605 0.965 ; 
                RECT 0.315 1.245 0.835 1.475 ; 
                RECT 0.545 0.395 0.835 0.625 ; 
                RECT 0.545 1.415 0.835 1.815 ; 
        END 
    END PB 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 7.360 0.085 ; 
            RECT 0.000 2.635 7.360 2.805 ; 
            RECT 0.260 0.000 0.430 0.610 ; 
            RECT 0.260 1.830 0.430 2.720 ; 
            RECT 1.180 0.000 1.350 0.610 ; 
            RECT 1.295 1.830 1.465 2.720 ; 
            RECT 1.445 0.935 1.810 1.105 ; 
            RECT 1.985 0.935 2.385 1.275 ; 
            RECT 2.215 1.480 2.385 2.720 ; 
            RECT 2.330 0.000 2.500 0.610 ; 
            RECT 2.560 1.955 2.730 2.465 ; 
            RECT 2.595 2.295 3.075 2.465 ; 
            RECT 2.905 2.125 3.075 2.295 ; 
            RECT 3.135 1.615 3.305 1.955 ; 
            RECT 3.250 0.415 3.420 0.745 ; 
            RECT 3.250 1.785 3.420 2.420 ; 
            RECT 3.365 0.425 3.535 0.595 ; 
            RECT 3.365 1.785 3.535 2.295 ; 
            RECT 3.480 1.445 5.145 1.615 ; 
            RECT 3.480 1.785 3.880 2.125 ; 
            RECT 3.710 0.000 3.880 0.895 ; 
            RECT 4.055 1.615 4.225 1.785 ; 
            RECT 4.055 2.110 4.225 2.720 ; 
            RECT 4.400 1.615 4.800 1.955 ; 
            RECT 4.515 0.855 4.685 1.275 ; 
            RECT 4.745 0.300 4.915 0.630 ; 
            RECT 4.745 1.785 5.490 1.955 ; 
            RECT 4.860 0.425 5.030 1.445 ; 
            RECT 4.975 1.275 5.720 1.445 ; 
            RECT 4.975 1.615 5.490 1.785 ; 
            RECT 5.205 0.255 6.065 0.765 ; 
            RECT 5.205 1.630 5.375 2.300 ; 
            RECT 5.320 1.445 5.490 1.615 ; 
            RECT 5.665 2.125 5.950 2.295 ; 
            RECT 5.780 1.615 5.950 2.300 ; 
            RECT 5.895 1.275 6.065 1.955 ; 
            RECT 6.010 0.425 6.180 1.785 ; 
            RECT 6.125 0.595 6.295 1.105 ; 
            RECT 6.930 0.000 7.100 0.610 ; 
            RECT 6.930 1.480 7.100 2.720 ; 
        LAYER mcon ;
            RECT 0.145 -0.085 0.315 0.085 ; 
            RECT 0.145 2.635 0.315 2.805 ; 
            RECT 0.605 -0.085 0.775 0.085 ; 
            RECT 0.605 2.635 0.775 2.805 ; 
            RECT 1.065 -0.085 1.235 0.085 ; 
            RECT 1.065 2.635 1.235 2.805 ; 
            RECT 1.525 -0.085 1.695 0.085 ; 
            RECT 1.525 0.935 1.695 1.105 ; 
            RECT 1.525 2.635 1.695 2.805 ; 
            RECT 1.985 -0.085 2.155 0.085 ; 
            RECT 1.985 1.105 2.155 1.275 ; 
            RECT 1.985 2.635 2.155 2.805 ; 
            RECT 2.445 -0.085 2.615 0.085 ; 
            RECT 2.445 2.635 2.615 2.805 ; 
            RECT 2.905 -0.085 3.075 0.085 ; 
            RECT 2.905 2.125 3.075 2.295 ; 
            RECT 2.905 2.635 3.075 2.805 ; 
            RECT 3.135 1.615 3.305 1.785 ; 
            RECT 3.365 -0.085 3.535 0.085 ; 
            RECT 3.365 0.425 3.535 0.595 ; 
            RECT 3.365 2.635 3.535 2.805 ; 
            RECT 3.825 -0.085 3.995 0.085 ; 
            RECT 3.825 2.635 3.995 2.805 ; 
            RECT 4.055 1.445 4.225 1.615 ; 
            RECT 4.285 -0.085 4.455 0.085 ; 
            RECT 4.285 2.635 4.455 2.805 ; 
            RECT 4.515 0.935 4.685 1.105 ; 
            RECT 4.515 1.615 4.685 1.785 ; 
            RECT 4.745 -0.085 4.915 0.085 ; 
            RECT 4.745 2.635 4.915 2.805 ; 
            RECT 5.205 -0.085 5.375 0.085 ; 
            RECT 5.205 2.635 5.375 2.805 ; 
            RECT 5.665 -0.085 5.835 0.085 ; 
            RECT 5.665 2.125 5.835 2.295 ; 
            RECT 5.665 2.635 5.835 2.805 ; 
            RECT 6.125 -0.085 6.295 0.085 ; 
            RECT 6.125 2.635 6.295 2.805 ; 
            RECT 6.585 -0.085 6.755 0.085 ; 
            RECT 6.585 2.635 6.755 2.805 ; 
            RECT 7.045 -0.085 7.215 0.085 ; 
            RECT 7.045 2.635 7.215 2.805 ; 
        LAYER met1 ;
            RECT 1.465 0.905 2.215 1.135 ; 
            RECT 1.465 2.095 2.215 2.325 ; 
            RECT 1.695 1.075 2.215 2.155 ; 
            RECT 2.155 1.415 2.445 1.815 ; 
            RECT 2.385 1.415 3.825 1.645 ; 
            RECT 2.615 1.925 2.905 2.325 ; 
            RECT 2.845 2.095 5.895 2.325 ; 
            RECT 3.075 1.585 3.365 1.815 ; 
            RECT 3.305 0.395 4.055 0.625 ; 
            RECT 3.535 0.565 3.825 1.475 ; 
            RECT 3.765 0.565 4.055 1.135 ; 
            RECT 3.995 0.905 4.285 1.135 ; 
            RECT 3.995 1.415 4.285 1.815 ; 
            RECT 4.225 1.585 4.745 1.815 ; 
            RECT 4.455 0.905 4.745 1.305 ; 
            RECT 4.685 1.075 5.435 1.305 ; 
            RECT 4.915 0.905 5.205 1.135 ; 
            RECT 4.915 1.245 5.435 2.155 ; 
            RECT 5.375 1.925 5.665 2.155 ; 
    END 
END rebank_dpgen_2 
END LIBRARY 

