VERSION 5.8 ; 
MACRO rebank_detff_2 
    CLASS CORE  ;
    FOREIGN rebank_detff_2  ;
    ORIGIN 0.000 0.000 ;
    SIZE 11.500 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN CLK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 7.735 0.935 7.905 1.330 ; 
                RECT 9.000 0.300 9.170 0.630 ; 
                RECT 9.115 0.425 9.285 0.595 ; 
                RECT 9.575 0.935 11.355 1.105 ; 
                RECT 10.265 1.955 10.435 2.465 ; 
                RECT 10.380 2.295 10.895 2.465 ; 
                RECT 10.725 2.125 10.895 2.295 ; 
                RECT 11.070 1.105 11.355 1.275 ; 
            LAYER met1 ;
                RECT 7.675 0.905 8.195 1.135 ; 
                RECT 7.905 0.735 9.345 0.965 ; 
                RECT 8.135 0.395 9.345 0.795 ; 
                RECT 9.055 0.905 9.805 1.135 ; 
                RECT 9.285 1.075 9.805 1.305 ; 
                RECT 10.665 2.095 11.415 2.325 ; 
                RECT 11.125 0.905 11.415 2.155 ; 
        END 
    END CLK 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.905 1.445 3.535 1.615 ; 
                RECT 3.135 1.785 3.305 2.465 ; 
                RECT 3.250 1.615 3.420 2.465 ; 
                RECT 3.365 1.615 3.535 2.300 ; 
                RECT 4.400 0.300 4.570 0.630 ; 
                RECT 4.515 0.425 5.260 0.595 ; 
                RECT 4.745 1.105 5.375 1.275 ; 
                RECT 4.860 0.255 5.260 0.425 ; 
                RECT 5.090 0.595 5.260 1.105 ; 
            LAYER met1 ;
                RECT 3.305 1.415 4.975 1.645 ; 
                RECT 4.685 1.075 4.975 1.475 ; 
        END 
    END D 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.605 0.425 0.775 0.595 ; 
                RECT 0.605 1.445 0.775 2.295 ; 
                RECT 0.720 0.415 0.890 0.745 ; 
                RECT 0.720 1.445 0.890 2.300 ; 
                RECT 0.835 1.445 1.005 1.955 ; 
            LAYER met1 ;
                RECT 0.085 0.395 0.375 2.155 ; 
                RECT 0.315 0.395 0.835 0.625 ; 
                RECT 0.315 1.585 0.835 1.815 ; 
        END 
    END Q 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 11.500 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.000 11.500 1.015 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.305 11.690 2.910 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 2.480 11.500 2.960 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 11.500 0.085 ; 
            RECT 0.000 2.635 11.500 2.805 ; 
            RECT 0.260 0.000 0.430 0.895 ; 
            RECT 0.260 1.480 0.430 2.720 ; 
            RECT 0.410 1.080 0.740 1.250 ; 
            RECT 0.490 1.105 0.775 1.275 ; 
            RECT 1.065 1.105 1.465 1.275 ; 
            RECT 1.100 1.080 1.430 1.250 ; 
            RECT 1.180 0.000 1.350 0.895 ; 
            RECT 1.180 1.480 1.350 2.720 ; 
            RECT 1.525 1.445 1.810 2.125 ; 
            RECT 1.755 0.415 1.925 0.745 ; 
            RECT 1.755 0.935 2.040 1.105 ; 
            RECT 1.755 1.445 1.925 2.300 ; 
            RECT 1.790 1.080 2.120 1.250 ; 
            RECT 1.870 1.445 2.040 1.955 ; 
            RECT 1.985 1.445 2.385 1.785 ; 
            RECT 2.215 0.000 2.385 0.610 ; 
            RECT 2.215 2.110 2.385 2.720 ; 
            RECT 2.330 1.105 2.500 1.785 ; 
            RECT 2.365 1.080 2.695 1.250 ; 
            RECT 2.445 0.935 2.730 1.275 ; 
            RECT 2.445 1.445 2.615 1.785 ; 
            RECT 2.675 2.125 2.845 2.295 ; 
            RECT 2.790 0.300 2.960 0.630 ; 
            RECT 2.790 2.090 2.960 2.420 ; 
            RECT 2.905 0.425 3.075 0.765 ; 
            RECT 3.020 0.595 3.535 0.765 ; 
            RECT 3.365 0.300 3.535 0.630 ; 
            RECT 3.515 1.080 3.845 1.250 ; 
            RECT 3.595 0.935 3.765 1.105 ; 
            RECT 3.825 0.425 4.110 0.595 ; 
            RECT 3.825 2.090 3.995 2.420 ; 
            RECT 3.940 0.300 4.110 0.935 ; 
            RECT 3.940 1.445 4.110 2.295 ; 
            RECT 4.055 0.765 4.225 1.615 ; 
            RECT 4.285 2.125 4.455 2.295 ; 
            RECT 4.400 1.195 4.570 1.615 ; 
            RECT 4.400 2.090 4.570 2.420 ; 
            RECT 4.515 1.445 5.720 1.615 ; 
            RECT 4.745 1.955 4.915 2.465 ; 
            RECT 4.860 1.615 5.030 2.465 ; 
            RECT 4.975 1.615 5.145 1.785 ; 
            RECT 4.975 2.125 5.145 2.465 ; 
            RECT 5.435 0.000 5.605 0.610 ; 
            RECT 5.435 1.830 5.605 2.720 ; 
            RECT 5.550 1.275 5.835 1.445 ; 
            RECT 5.665 1.105 6.410 1.275 ; 
            RECT 5.780 0.935 6.410 1.105 ; 
            RECT 5.895 0.300 6.065 0.765 ; 
            RECT 5.895 1.615 6.065 2.310 ; 
            RECT 6.010 1.445 6.180 1.785 ; 
            RECT 6.125 1.445 6.295 1.615 ; 
            RECT 6.240 0.595 6.410 0.935 ; 
            RECT 6.355 0.595 6.640 0.765 ; 
            RECT 6.355 1.955 6.525 2.125 ; 
            RECT 6.470 0.300 6.640 0.630 ; 
            RECT 6.470 1.630 6.640 2.300 ; 
            RECT 6.585 1.000 6.755 1.445 ; 
            RECT 6.930 1.480 7.100 2.720 ; 
            RECT 7.045 0.000 7.215 0.610 ; 
            RECT 7.045 1.105 7.445 1.275 ; 
            RECT 7.080 1.080 7.410 1.250 ; 
            RECT 7.160 0.935 7.445 1.105 ; 
            RECT 7.275 1.275 7.560 1.445 ; 
            RECT 7.275 1.955 7.445 2.295 ; 
            RECT 7.390 1.445 7.560 2.295 ; 
            RECT 7.505 0.425 7.790 0.765 ; 
            RECT 7.505 2.125 7.675 2.465 ; 
            RECT 7.620 2.125 7.790 2.295 ; 
            RECT 7.735 0.595 8.135 0.765 ; 
            RECT 7.965 0.415 8.135 0.745 ; 
            RECT 7.965 1.615 8.135 2.300 ; 
            RECT 8.080 1.105 8.250 1.955 ; 
            RECT 8.195 1.105 8.710 1.275 ; 
            RECT 8.425 0.000 8.595 0.895 ; 
            RECT 8.425 1.275 9.055 1.445 ; 
            RECT 8.425 1.615 8.595 2.295 ; 
            RECT 8.540 2.090 8.710 2.420 ; 
            RECT 8.655 2.125 9.055 2.465 ; 
            RECT 8.770 1.445 8.940 1.785 ; 
            RECT 8.885 1.365 9.055 1.785 ; 
            RECT 9.000 1.615 9.745 1.785 ; 
            RECT 9.035 0.845 9.365 1.015 ; 
            RECT 9.115 0.935 9.400 1.105 ; 
            RECT 9.230 1.105 9.400 1.445 ; 
            RECT 9.230 2.110 9.400 2.720 ; 
            RECT 9.345 1.275 10.895 1.445 ; 
            RECT 9.460 0.300 9.630 0.630 ; 
            RECT 9.575 0.425 9.745 0.595 ; 
            RECT 9.575 2.125 9.975 2.295 ; 
            RECT 9.805 1.955 10.090 2.125 ; 
            RECT 9.920 0.255 10.090 0.630 ; 
            RECT 9.920 1.615 10.090 2.300 ; 
            RECT 10.035 0.255 10.435 0.595 ; 
            RECT 10.035 1.615 10.895 1.785 ; 
            RECT 10.150 1.445 10.895 1.615 ; 
            RECT 10.265 0.595 10.895 0.765 ; 
            RECT 10.380 0.255 10.895 0.425 ; 
            RECT 10.725 0.425 10.895 0.595 ; 
            RECT 11.070 0.000 11.240 0.610 ; 
            RECT 11.070 1.480 11.240 2.720 ; 
        LAYER met1 ;
            RECT 0.545 0.905 0.835 1.305 ; 
            RECT 0.775 0.905 1.525 1.135 ; 
            RECT 1.005 0.395 1.985 0.625 ; 
            RECT 1.005 1.075 1.295 1.645 ; 
            RECT 1.235 0.565 1.525 0.965 ; 
            RECT 1.235 1.415 1.985 1.645 ; 
            RECT 1.695 0.905 2.445 1.135 ; 
            RECT 1.695 1.585 2.675 1.815 ; 
            RECT 2.155 0.565 2.445 0.965 ; 
            RECT 2.155 1.415 2.675 1.645 ; 
            RECT 2.385 0.395 2.675 0.795 ; 
            RECT 2.615 0.395 4.055 0.625 ; 
            RECT 2.615 2.095 3.135 2.325 ; 
            RECT 2.845 1.925 3.825 2.155 ; 
            RECT 3.075 0.565 3.365 0.795 ; 
            RECT 3.535 0.905 4.515 1.135 ; 
            RECT 3.535 2.095 4.515 2.325 ; 
            RECT 4.225 0.395 4.515 0.965 ; 
            RECT 4.455 0.395 5.435 0.625 ; 
            RECT 4.915 2.095 5.435 2.325 ; 
            RECT 5.145 0.565 5.435 0.965 ; 
            RECT 5.145 1.245 5.435 1.645 ; 
            RECT 5.145 1.925 6.125 2.155 ; 
            RECT 5.375 0.565 6.585 0.795 ; 
            RECT 5.375 1.415 5.665 1.985 ; 
            RECT 5.605 1.075 5.895 1.985 ; 
            RECT 5.835 0.395 6.585 0.625 ; 
            RECT 5.835 2.095 6.585 2.325 ; 
            RECT 6.065 0.735 6.355 1.645 ; 
            RECT 6.295 0.735 6.585 0.965 ; 
            RECT 6.295 1.925 6.585 2.155 ; 
            RECT 6.525 1.245 7.045 1.475 ; 
            RECT 6.755 1.075 7.505 1.305 ; 
            RECT 6.755 1.925 7.045 2.325 ; 
            RECT 6.985 0.905 7.505 1.135 ; 
            RECT 6.985 2.095 9.805 2.325 ; 
            RECT 7.215 0.395 7.505 0.965 ; 
            RECT 7.215 1.245 7.505 1.815 ; 
            RECT 7.445 0.395 7.735 0.625 ; 
            RECT 7.445 1.585 8.195 1.815 ; 
            RECT 7.905 1.415 8.655 1.645 ; 
            RECT 8.365 1.585 8.655 1.815 ; 
            RECT 8.825 1.415 9.115 2.155 ; 
            RECT 9.055 1.585 9.345 2.155 ; 
            RECT 9.515 0.395 10.495 0.625 ; 
            RECT 9.515 1.585 10.495 1.815 ; 
            RECT 9.975 0.565 10.495 1.645 ; 
            RECT 10.665 0.565 10.955 1.815 ; 
    END 
END rebank_detff_2 
END LIBRARY 

