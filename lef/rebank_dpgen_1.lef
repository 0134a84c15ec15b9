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
                RECT 1.065 0.595 1.350 0.765 ; 
                RECT 1.065 0.935 1.235 1.445 ; 
                RECT 1.065 1.955 1.235 2.295 ; 
                RECT 1.180 0.765 1.350 1.105 ; 
                RECT 1.180 1.275 1.350 2.125 ; 
                RECT 1.295 0.935 1.580 1.105 ; 
                RECT 1.295 1.275 1.810 1.445 ; 
                RECT 1.410 1.105 1.925 1.275 ; 
                RECT 1.755 0.855 1.925 1.185 ; 
                RECT 2.445 0.255 2.615 0.630 ; 
                RECT 2.560 0.255 2.730 0.425 ; 
                RECT 3.365 0.595 3.765 0.765 ; 
                RECT 3.480 0.255 3.765 0.425 ; 
                RECT 3.480 0.765 3.765 0.935 ; 
                RECT 3.595 0.425 3.765 0.595 ; 
                RECT 3.595 0.935 3.880 1.105 ; 
                RECT 3.630 1.080 3.960 1.250 ; 
                RECT 3.710 1.105 3.995 1.275 ; 
            LAYER mcon ;
                RECT 1.065 0.595 1.235 0.765 ; 
                RECT 2.445 0.425 2.615 0.595 ; 
                RECT 3.365 0.595 3.535 0.765 ; 
            LAYER met1 ;
                RECT 1.005 0.395 1.295 0.795 ; 
                RECT 1.235 0.395 3.825 0.625 ; 
                RECT 2.845 0.565 3.825 0.795 ; 
        END 
    END CLK 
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
    PIN P 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 4.860 1.955 5.030 2.465 ; 
                RECT 4.975 0.255 5.145 0.630 ; 
                RECT 4.975 1.630 5.145 2.465 ; 
                RECT 5.090 0.255 5.375 0.765 ; 
                RECT 5.090 1.615 5.260 2.465 ; 
                RECT 5.205 0.765 5.375 1.105 ; 
                RECT 5.205 1.275 5.375 2.465 ; 
                RECT 5.320 0.935 5.605 1.615 ; 
            LAYER mcon ;
                RECT 5.205 0.425 5.375 0.595 ; 
                RECT 5.205 0.935 5.375 1.105 ; 
            LAYER met1 ;
                RECT 5.145 0.395 5.435 1.135 ; 
        END 
    END P 
    PIN PB 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 5.780 1.105 6.065 1.445 ; 
                RECT 5.895 1.445 6.180 1.955 ; 
                RECT 6.010 0.300 6.180 0.765 ; 
                RECT 6.010 1.955 6.180 2.310 ; 
                RECT 6.125 0.425 6.295 0.765 ; 
                RECT 6.125 1.445 6.295 1.785 ; 
                RECT 6.125 2.125 6.295 2.295 ; 
            LAYER mcon ;
                RECT 5.895 1.615 6.065 1.785 ; 
                RECT 6.125 0.595 6.295 0.765 ; 
            LAYER met1 ;
                RECT 5.145 1.415 6.125 1.645 ; 
                RECT 5.605 0.565 6.125 1.475 ; 
                RECT 5.605 1.585 5.895 1.985 ; 
                RECT 5.835 1.585 6.355 1.815 ; 
                RECT 6.065 0.565 6.355 0.795 ; 
        END 
    END PB 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 6.440 0.085 ; 
            RECT 0.000 2.635 6.440 2.805 ; 
            RECT 0.145 1.785 0.430 1.955 ; 
            RECT 0.375 0.000 0.545 0.610 ; 
            RECT 0.375 1.480 0.545 2.720 ; 
            RECT 0.720 0.255 0.890 1.785 ; 
            RECT 0.835 0.255 1.695 0.425 ; 
            RECT 0.835 1.615 1.005 1.785 ; 
            RECT 1.525 0.300 1.695 0.630 ; 
            RECT 1.525 1.630 1.695 2.300 ; 
            RECT 1.985 0.300 2.155 0.630 ; 
            RECT 2.100 0.425 2.270 1.785 ; 
            RECT 2.215 1.445 2.615 1.785 ; 
            RECT 2.215 2.090 2.385 2.420 ; 
            RECT 2.330 2.125 2.845 2.295 ; 
            RECT 2.445 0.935 2.615 1.275 ; 
            RECT 2.480 0.935 2.810 1.105 ; 
            RECT 2.560 1.105 2.730 1.275 ; 
            RECT 2.560 1.445 2.730 1.955 ; 
            RECT 2.675 1.445 4.340 1.615 ; 
            RECT 2.675 2.295 2.845 2.465 ; 
            RECT 3.020 0.000 3.190 0.895 ; 
            RECT 3.020 1.615 4.340 1.785 ; 
            RECT 3.020 2.110 3.190 2.720 ; 
            RECT 3.055 1.080 3.385 1.250 ; 
            RECT 3.135 1.105 3.305 1.275 ; 
            RECT 3.940 0.415 4.110 0.745 ; 
            RECT 3.940 1.630 4.110 2.465 ; 
            RECT 4.055 0.425 4.225 0.595 ; 
            RECT 4.055 1.785 4.340 2.465 ; 
            RECT 4.170 0.935 4.340 1.445 ; 
            RECT 4.205 1.080 4.535 1.250 ; 
            RECT 4.285 0.935 4.455 1.275 ; 
            RECT 4.400 0.000 4.570 0.610 ; 
            RECT 4.515 1.480 4.685 2.720 ; 
            RECT 4.745 0.935 5.030 1.105 ; 
            RECT 4.860 1.000 5.030 1.330 ; 
            RECT 5.550 0.000 5.720 0.610 ; 
            RECT 5.550 1.830 5.720 2.720 ; 
        LAYER mcon ;
            RECT 0.145 -0.085 0.315 0.085 ; 
            RECT 0.145 2.635 0.315 2.805 ; 
            RECT 0.605 -0.085 0.775 0.085 ; 
            RECT 0.605 2.635 0.775 2.805 ; 
            RECT 0.835 1.615 1.005 1.785 ; 
            RECT 1.065 -0.085 1.235 0.085 ; 
            RECT 1.065 2.635 1.235 2.805 ; 
            RECT 1.525 -0.085 1.695 0.085 ; 
            RECT 1.525 1.785 1.695 1.955 ; 
            RECT 1.525 2.635 1.695 2.805 ; 
            RECT 1.985 -0.085 2.155 0.085 ; 
            RECT 1.985 2.635 2.155 2.805 ; 
            RECT 2.445 -0.085 2.615 0.085 ; 
            RECT 2.445 1.105 2.615 1.275 ; 
            RECT 2.445 2.635 2.615 2.805 ; 
            RECT 2.675 2.125 2.845 2.295 ; 
            RECT 2.905 -0.085 3.075 0.085 ; 
            RECT 2.905 2.635 3.075 2.805 ; 
            RECT 3.135 1.105 3.305 1.275 ; 
            RECT 3.365 -0.085 3.535 0.085 ; 
            RECT 3.365 2.635 3.535 2.805 ; 
            RECT 3.825 -0.085 3.995 0.085 ; 
            RECT 3.825 2.635 3.995 2.805 ; 
            RECT 4.055 0.425 4.225 0.595 ; 
            RECT 4.285 -0.085 4.455 0.085 ; 
            RECT 4.285 2.635 4.455 2.805 ; 
            RECT 4.745 -0.085 4.915 0.085 ; 
            RECT 4.745 0.935 4.915 1.105 ; 
            RECT 4.745 2.635 4.915 2.805 ; 
            RECT 5.205 -0.085 5.375 0.085 ; 
            RECT 5.205 2.635 5.375 2.805 ; 
            RECT 5.665 -0.085 5.835 0.085 ; 
            RECT 5.665 2.635 5.835 2.805 ; 
            RECT 6.125 -0.085 6.295 0.085 ; 
            RECT 6.125 2.635 6.295 2.805 ; 
        LAYER met1 ;
            RECT 0.775 1.415 1.065 1.815 ; 
            RECT 1.005 1.245 1.295 1.815 ; 
            RECT 1.235 1.075 1.525 1.815 ; 
            RECT 1.465 0.905 1.755 1.305 ; 
            RECT 1.465 1.585 1.755 1.985 ; 
            RECT 1.695 0.905 2.675 1.135 ; 
            RECT 2.385 1.075 3.595 1.305 ; 
            RECT 2.615 1.245 3.595 1.475 ; 
            RECT 2.615 2.095 4.055 2.325 ; 
            RECT 2.845 1.415 3.595 1.815 ; 
            RECT 3.765 1.245 4.055 2.155 ; 
            RECT 3.995 0.395 4.285 0.795 ; 
            RECT 3.995 1.245 4.515 1.475 ; 
            RECT 4.225 0.565 4.975 1.305 ; 
    END 
END rebank_dpgen_1 
END LIBRARY 

