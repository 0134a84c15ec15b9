VERSION 5.8 ; 
MACRO rebank_detff_1 
    CLASS CORE  ;
    FOREIGN rebank_detff_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 11.040 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN CLK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 7.275 0.935 7.445 1.330 ; 
                RECT 8.540 0.300 8.710 0.630 ; 
                RECT 8.655 0.425 8.825 0.595 ; 
                RECT 9.115 0.935 10.895 1.105 ; 
                RECT 9.805 1.955 9.975 2.465 ; 
                RECT 9.920 2.295 10.435 2.465 ; 
                RECT 10.265 2.125 10.435 2.295 ; 
                RECT 10.610 1.105 10.895 1.275 ; 
            LAYER met1 ;
                RECT 7.215 0.905 7.735 1.135 ; 
                RECT 7.445 0.735 8.885 0.965 ; 
                RECT 7.675 0.395 8.885 0.795 ; 
                RECT 8.595 0.905 9.345 1.135 ; 
                RECT 8.825 1.075 9.345 1.305 ; 
                RECT 10.205 2.095 10.955 2.325 ; 
                RECT 10.665 0.905 10.955 2.155 ; 
        END 
    END CLK 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 3.135 1.630 3.305 2.300 ; 
                RECT 3.250 1.615 3.420 2.125 ; 
                RECT 3.365 1.615 3.650 1.785 ; 
                RECT 3.480 1.275 3.650 1.615 ; 
                RECT 3.595 1.275 4.340 1.445 ; 
                RECT 4.170 0.255 4.340 1.275 ; 
                RECT 4.285 0.255 4.455 0.935 ; 
                RECT 4.400 0.255 4.800 0.425 ; 
                RECT 4.400 0.765 4.685 0.935 ; 
        END 
    END D 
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
                RECT 0.000 -0.240 11.040 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.000 11.040 1.015 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.305 11.230 2.910 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 2.480 11.040 2.960 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 11.040 0.085 ; 
            RECT 0.000 2.635 11.040 2.805 ; 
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
            RECT 2.905 1.275 3.190 1.445 ; 
            RECT 3.020 0.935 3.305 1.275 ; 
            RECT 3.135 0.300 3.305 0.630 ; 
            RECT 3.250 0.935 3.995 1.105 ; 
            RECT 3.595 0.255 3.995 0.765 ; 
            RECT 3.595 1.955 3.765 2.420 ; 
            RECT 3.710 1.955 3.880 2.295 ; 
            RECT 3.825 1.615 3.995 2.125 ; 
            RECT 4.170 2.090 4.340 2.465 ; 
            RECT 4.205 1.615 4.685 1.785 ; 
            RECT 4.285 2.295 4.800 2.465 ; 
            RECT 4.515 1.275 4.685 1.615 ; 
            RECT 4.515 1.955 4.685 2.295 ; 
            RECT 4.630 1.275 5.145 1.445 ; 
            RECT 4.860 0.935 5.030 1.355 ; 
            RECT 4.975 0.000 5.145 0.610 ; 
            RECT 4.975 0.935 5.145 1.275 ; 
            RECT 4.975 1.445 5.145 1.615 ; 
            RECT 4.975 1.830 5.145 2.720 ; 
            RECT 5.320 0.425 5.490 1.615 ; 
            RECT 5.435 0.300 5.605 0.765 ; 
            RECT 5.435 1.445 5.605 2.310 ; 
            RECT 5.665 1.105 5.950 1.275 ; 
            RECT 5.780 0.595 5.950 1.105 ; 
            RECT 5.780 1.275 5.950 2.465 ; 
            RECT 5.895 0.595 6.180 0.765 ; 
            RECT 5.895 1.615 6.065 2.465 ; 
            RECT 6.010 0.300 6.180 0.630 ; 
            RECT 6.010 1.630 6.180 2.465 ; 
            RECT 6.125 0.935 6.295 1.445 ; 
            RECT 6.125 1.785 6.295 2.465 ; 
            RECT 6.470 1.480 6.640 2.720 ; 
            RECT 6.585 0.000 6.755 0.610 ; 
            RECT 6.585 1.105 6.985 1.275 ; 
            RECT 6.620 1.080 6.950 1.250 ; 
            RECT 6.700 0.935 6.985 1.105 ; 
            RECT 6.815 1.275 7.100 1.445 ; 
            RECT 6.815 1.955 6.985 2.295 ; 
            RECT 6.930 1.445 7.100 2.295 ; 
            RECT 7.045 0.425 7.330 0.765 ; 
            RECT 7.045 2.125 7.215 2.465 ; 
            RECT 7.160 2.125 7.330 2.295 ; 
            RECT 7.275 0.595 7.675 0.765 ; 
            RECT 7.505 0.415 7.675 0.745 ; 
            RECT 7.505 1.615 7.675 2.300 ; 
            RECT 7.620 1.105 7.790 1.955 ; 
            RECT 7.735 1.105 8.250 1.275 ; 
            RECT 7.965 0.000 8.135 0.895 ; 
            RECT 7.965 1.275 8.595 1.445 ; 
            RECT 7.965 1.615 8.135 2.295 ; 
            RECT 8.080 2.090 8.250 2.420 ; 
            RECT 8.195 2.125 8.595 2.465 ; 
            RECT 8.310 1.445 8.480 1.785 ; 
            RECT 8.425 1.365 8.595 1.785 ; 
            RECT 8.540 1.615 9.285 1.785 ; 
            RECT 8.575 0.845 8.905 1.015 ; 
            RECT 8.655 0.935 8.940 1.105 ; 
            RECT 8.770 1.105 8.940 1.445 ; 
            RECT 8.770 2.110 8.940 2.720 ; 
            RECT 8.885 1.275 10.435 1.445 ; 
            RECT 9.000 0.300 9.170 0.630 ; 
            RECT 9.115 0.425 9.285 0.595 ; 
            RECT 9.115 2.125 9.515 2.295 ; 
            RECT 9.345 1.955 9.630 2.125 ; 
            RECT 9.460 0.255 9.630 0.630 ; 
            RECT 9.460 1.615 9.630 2.300 ; 
            RECT 9.575 0.255 9.975 0.595 ; 
            RECT 9.575 1.615 10.435 1.785 ; 
            RECT 9.690 1.445 10.435 1.615 ; 
            RECT 9.805 0.595 10.435 0.765 ; 
            RECT 9.920 0.255 10.435 0.425 ; 
            RECT 10.265 0.425 10.435 0.595 ; 
            RECT 10.610 0.000 10.780 0.610 ; 
            RECT 10.610 1.480 10.780 2.720 ; 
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
            RECT 2.385 0.565 3.595 0.795 ; 
            RECT 2.385 0.905 2.675 1.135 ; 
            RECT 2.615 0.395 2.905 0.625 ; 
            RECT 2.615 2.095 4.745 2.325 ; 
            RECT 3.075 0.395 4.055 0.625 ; 
            RECT 3.305 0.735 3.595 1.815 ; 
            RECT 3.535 1.585 4.055 1.815 ; 
            RECT 3.765 0.905 4.745 1.135 ; 
            RECT 4.225 1.585 5.665 1.815 ; 
            RECT 4.455 1.075 4.745 1.645 ; 
            RECT 4.915 0.905 5.665 1.305 ; 
            RECT 4.915 2.095 5.895 2.325 ; 
            RECT 5.375 1.755 5.665 2.155 ; 
            RECT 5.605 1.075 5.895 1.305 ; 
            RECT 6.065 1.245 6.585 1.475 ; 
            RECT 6.065 2.095 9.345 2.325 ; 
            RECT 6.295 1.075 7.045 1.305 ; 
            RECT 6.295 1.925 6.585 2.155 ; 
            RECT 6.525 0.905 7.045 1.135 ; 
            RECT 6.755 0.395 7.045 0.965 ; 
            RECT 6.755 1.245 7.045 1.815 ; 
            RECT 6.985 0.395 7.275 0.625 ; 
            RECT 6.985 1.585 7.735 1.815 ; 
            RECT 7.445 1.415 8.195 1.645 ; 
            RECT 7.905 1.585 8.195 1.815 ; 
            RECT 8.365 1.415 8.655 2.155 ; 
            RECT 8.595 1.585 8.885 2.155 ; 
            RECT 9.055 0.395 10.035 0.625 ; 
            RECT 9.055 1.585 10.035 1.815 ; 
            RECT 9.515 0.565 10.035 1.645 ; 
            RECT 10.205 0.565 10.495 1.815 ; 
    END 
END rebank_detff_1 
END LIBRARY 

