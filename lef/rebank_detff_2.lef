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
                RECT 7.505 1.105 7.790 1.275 ; 
                RECT 7.540 1.080 7.870 1.250 ; 
                RECT 7.620 0.935 7.905 1.105 ; 
                RECT 7.735 0.255 7.905 0.935 ; 
                RECT 7.850 0.255 8.020 0.425 ; 
                RECT 7.850 0.595 8.020 0.935 ; 
                RECT 7.965 0.595 8.135 0.765 ; 
                RECT 8.770 0.255 9.055 0.425 ; 
                RECT 8.885 0.300 9.055 0.630 ; 
                RECT 9.575 0.855 9.745 1.275 ; 
                RECT 9.690 1.105 9.975 1.445 ; 
                RECT 9.920 0.935 10.090 1.445 ; 
                RECT 10.035 0.935 10.435 1.105 ; 
                RECT 10.035 1.275 10.435 1.445 ; 
                RECT 10.150 0.595 10.320 0.935 ; 
                RECT 10.150 1.445 10.320 2.125 ; 
                RECT 10.265 0.595 10.435 0.765 ; 
                RECT 10.265 1.000 10.435 1.330 ; 
                RECT 10.265 1.955 10.435 2.295 ; 
            LAYER mcon ;
                RECT 7.965 0.595 8.135 0.765 ; 
                RECT 8.885 0.425 9.055 0.595 ; 
                RECT 10.265 0.595 10.435 0.765 ; 
            LAYER met1 ;
                RECT 7.675 0.395 8.655 0.795 ; 
                RECT 8.595 0.395 10.495 0.625 ; 
                RECT 10.205 0.565 10.495 0.795 ; 
        END 
    END CLK 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 3.250 1.955 3.420 2.295 ; 
                RECT 3.365 1.275 3.535 2.300 ; 
                RECT 4.400 0.255 4.570 0.630 ; 
                RECT 4.515 0.255 4.915 0.425 ; 
                RECT 4.515 1.615 4.915 1.785 ; 
                RECT 4.745 0.425 5.030 0.765 ; 
                RECT 4.745 1.785 5.145 2.295 ; 
                RECT 4.860 0.765 5.030 1.105 ; 
                RECT 4.975 0.425 5.145 0.595 ; 
                RECT 4.975 0.935 5.375 1.105 ; 
            LAYER mcon ;
                RECT 3.365 1.445 3.535 1.615 ; 
                RECT 4.515 1.615 4.685 1.785 ; 
                RECT 5.205 0.935 5.375 1.105 ; 
            LAYER met1 ;
                RECT 3.305 1.415 4.285 1.645 ; 
                RECT 3.995 1.585 4.745 1.815 ; 
                RECT 4.455 1.415 5.205 1.645 ; 
                RECT 4.915 0.905 5.205 1.475 ; 
                RECT 4.915 1.585 5.205 1.815 ; 
                RECT 5.145 0.905 5.435 1.135 ; 
        END 
    END D 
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
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.605 0.425 1.005 0.595 ; 
                RECT 0.605 1.445 1.005 1.615 ; 
                RECT 0.720 0.415 0.890 1.445 ; 
                RECT 0.720 1.615 0.890 2.300 ; 
                RECT 0.835 0.595 1.005 0.935 ; 
                RECT 0.835 1.615 1.005 1.785 ; 
                RECT 0.835 1.955 1.005 2.125 ; 
            LAYER mcon ;
                RECT 0.605 1.445 0.775 1.615 ; 
                RECT 0.835 1.955 1.005 2.125 ; 
            LAYER met1 ;
                RECT 0.545 1.415 0.835 1.815 ; 
                RECT 0.775 1.585 1.065 2.155 ; 
                RECT 1.005 1.585 1.295 1.815 ; 
        END 
    END Q 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 11.500 0.085 ; 
            RECT 0.000 2.635 11.500 2.805 ; 
            RECT 0.145 1.105 0.430 1.275 ; 
            RECT 0.180 1.080 0.510 1.250 ; 
            RECT 0.260 0.000 0.430 0.895 ; 
            RECT 0.260 1.480 0.430 2.720 ; 
            RECT 1.065 1.105 1.465 1.275 ; 
            RECT 1.100 1.080 1.430 1.250 ; 
            RECT 1.180 0.000 1.350 0.895 ; 
            RECT 1.180 1.480 1.350 2.720 ; 
            RECT 1.525 0.425 1.810 0.595 ; 
            RECT 1.525 1.785 1.810 2.295 ; 
            RECT 1.755 0.415 1.925 0.745 ; 
            RECT 1.755 1.275 3.075 1.445 ; 
            RECT 1.755 1.615 2.040 2.465 ; 
            RECT 1.985 1.000 2.155 1.330 ; 
            RECT 1.985 1.615 2.615 1.785 ; 
            RECT 2.100 1.105 2.270 1.275 ; 
            RECT 2.215 0.000 2.385 0.610 ; 
            RECT 2.215 2.110 2.385 2.720 ; 
            RECT 2.445 0.935 3.190 1.105 ; 
            RECT 2.790 0.300 2.960 0.630 ; 
            RECT 2.790 2.090 2.960 2.420 ; 
            RECT 2.905 0.255 3.075 0.595 ; 
            RECT 2.905 2.125 3.075 2.295 ; 
            RECT 3.020 0.255 3.535 0.425 ; 
            RECT 3.365 0.300 3.535 0.630 ; 
            RECT 3.400 0.935 3.765 1.105 ; 
            RECT 3.710 1.445 3.880 1.955 ; 
            RECT 3.825 0.425 4.110 0.595 ; 
            RECT 3.825 1.445 4.225 1.615 ; 
            RECT 3.825 1.785 3.995 2.420 ; 
            RECT 3.940 0.300 4.110 1.275 ; 
            RECT 4.055 1.105 4.225 1.445 ; 
            RECT 4.285 2.125 4.455 2.295 ; 
            RECT 4.400 0.855 4.570 1.445 ; 
            RECT 4.400 2.090 4.570 2.420 ; 
            RECT 4.515 1.105 4.685 1.445 ; 
            RECT 4.630 1.275 5.720 1.445 ; 
            RECT 5.320 0.300 5.490 0.630 ; 
            RECT 5.320 1.955 5.490 2.310 ; 
            RECT 5.435 0.425 5.605 0.595 ; 
            RECT 5.435 1.955 5.605 2.125 ; 
            RECT 5.550 0.935 5.720 1.275 ; 
            RECT 5.550 1.445 6.295 1.615 ; 
            RECT 5.585 0.935 5.915 1.105 ; 
            RECT 5.780 0.000 5.950 0.610 ; 
            RECT 5.780 1.830 5.950 2.720 ; 
            RECT 6.125 0.595 6.295 1.445 ; 
            RECT 6.125 1.615 6.410 1.955 ; 
            RECT 6.240 0.425 6.410 0.765 ; 
            RECT 6.355 0.300 6.525 0.630 ; 
            RECT 6.355 1.630 6.525 2.300 ; 
            RECT 6.470 1.000 6.640 1.330 ; 
            RECT 6.585 1.105 6.755 1.275 ; 
            RECT 6.815 1.480 6.985 2.720 ; 
            RECT 6.930 0.000 7.100 0.610 ; 
            RECT 6.965 1.080 7.295 1.250 ; 
            RECT 7.045 0.935 7.330 1.275 ; 
            RECT 7.160 1.275 7.330 2.465 ; 
            RECT 7.275 0.425 7.445 0.595 ; 
            RECT 7.275 1.445 7.560 2.465 ; 
            RECT 7.390 0.415 7.560 0.745 ; 
            RECT 7.505 1.445 8.480 1.785 ; 
            RECT 8.115 1.080 8.445 1.250 ; 
            RECT 8.195 1.105 8.365 1.275 ; 
            RECT 8.310 0.000 8.480 0.895 ; 
            RECT 8.310 2.110 8.480 2.720 ; 
            RECT 8.425 1.445 9.400 1.615 ; 
            RECT 8.655 2.125 8.825 2.465 ; 
            RECT 8.690 0.935 9.055 1.105 ; 
            RECT 8.770 1.105 9.055 1.275 ; 
            RECT 8.770 1.535 8.940 1.955 ; 
            RECT 8.770 2.125 9.170 2.295 ; 
            RECT 8.885 1.615 9.400 1.785 ; 
            RECT 9.115 2.090 9.285 2.420 ; 
            RECT 9.230 0.425 9.400 1.445 ; 
            RECT 9.345 0.300 9.515 0.630 ; 
            RECT 9.805 0.255 9.975 0.630 ; 
            RECT 9.805 1.630 9.975 2.300 ; 
            RECT 9.920 0.255 10.780 0.425 ; 
            RECT 10.495 1.615 10.780 1.785 ; 
            RECT 10.610 0.425 10.780 1.615 ; 
            RECT 10.955 0.000 11.125 0.610 ; 
            RECT 10.955 1.480 11.125 2.720 ; 
            RECT 11.070 1.785 11.355 1.955 ; 
        LAYER mcon ;
            RECT 0.145 -0.085 0.315 0.085 ; 
            RECT 0.145 1.105 0.315 1.275 ; 
            RECT 0.145 2.635 0.315 2.805 ; 
            RECT 0.605 -0.085 0.775 0.085 ; 
            RECT 0.605 2.635 0.775 2.805 ; 
            RECT 1.065 -0.085 1.235 0.085 ; 
            RECT 1.065 1.105 1.235 1.275 ; 
            RECT 1.065 2.635 1.235 2.805 ; 
            RECT 1.525 -0.085 1.695 0.085 ; 
            RECT 1.525 0.425 1.695 0.595 ; 
            RECT 1.525 2.635 1.695 2.805 ; 
            RECT 1.985 -0.085 2.155 0.085 ; 
            RECT 1.985 2.635 2.155 2.805 ; 
            RECT 2.445 -0.085 2.615 0.085 ; 
            RECT 2.445 0.935 2.615 1.105 ; 
            RECT 2.445 1.615 2.615 1.785 ; 
            RECT 2.445 2.635 2.615 2.805 ; 
            RECT 2.905 -0.085 3.075 0.085 ; 
            RECT 2.905 1.275 3.075 1.445 ; 
            RECT 2.905 2.125 3.075 2.295 ; 
            RECT 2.905 2.635 3.075 2.805 ; 
            RECT 3.365 -0.085 3.535 0.085 ; 
            RECT 3.365 2.635 3.535 2.805 ; 
            RECT 3.595 0.935 3.765 1.105 ; 
            RECT 3.825 -0.085 3.995 0.085 ; 
            RECT 3.825 0.425 3.995 0.595 ; 
            RECT 3.825 2.635 3.995 2.805 ; 
            RECT 4.285 -0.085 4.455 0.085 ; 
            RECT 4.285 2.125 4.455 2.295 ; 
            RECT 4.285 2.635 4.455 2.805 ; 
            RECT 4.745 -0.085 4.915 0.085 ; 
            RECT 4.745 2.635 4.915 2.805 ; 
            RECT 5.205 -0.085 5.375 0.085 ; 
            RECT 5.205 2.635 5.375 2.805 ; 
            RECT 5.435 0.425 5.605 0.595 ; 
            RECT 5.435 1.955 5.605 2.125 ; 
            RECT 5.665 -0.085 5.835 0.085 ; 
            RECT 5.665 2.635 5.835 2.805 ; 
            RECT 6.125 -0.085 6.295 0.085 ; 
            RECT 6.125 2.635 6.295 2.805 ; 
            RECT 6.585 -0.085 6.755 0.085 ; 
            RECT 6.585 1.105 6.755 1.275 ; 
            RECT 6.585 2.635 6.755 2.805 ; 
            RECT 7.045 -0.085 7.215 0.085 ; 
            RECT 7.045 2.635 7.215 2.805 ; 
            RECT 7.275 0.425 7.445 0.595 ; 
            RECT 7.505 -0.085 7.675 0.085 ; 
            RECT 7.505 2.635 7.675 2.805 ; 
            RECT 7.965 -0.085 8.135 0.085 ; 
            RECT 7.965 2.635 8.135 2.805 ; 
            RECT 8.195 1.105 8.365 1.275 ; 
            RECT 8.425 -0.085 8.595 0.085 ; 
            RECT 8.425 2.635 8.595 2.805 ; 
            RECT 8.655 2.125 8.825 2.295 ; 
            RECT 8.885 -0.085 9.055 0.085 ; 
            RECT 8.885 1.105 9.055 1.275 ; 
            RECT 8.885 2.635 9.055 2.805 ; 
            RECT 9.345 -0.085 9.515 0.085 ; 
            RECT 9.345 2.635 9.515 2.805 ; 
            RECT 9.805 -0.085 9.975 0.085 ; 
            RECT 9.805 1.785 9.975 1.955 ; 
            RECT 9.805 2.635 9.975 2.805 ; 
            RECT 10.265 -0.085 10.435 0.085 ; 
            RECT 10.265 2.635 10.435 2.805 ; 
            RECT 10.495 1.615 10.665 1.785 ; 
            RECT 10.725 -0.085 10.895 0.085 ; 
            RECT 10.725 2.635 10.895 2.805 ; 
            RECT 11.185 -0.085 11.355 0.085 ; 
            RECT 11.185 2.635 11.355 2.805 ; 
        LAYER met1 ;
            RECT 0.085 0.905 0.375 1.305 ; 
            RECT 0.315 0.905 1.295 1.135 ; 
            RECT 1.005 0.395 1.295 0.965 ; 
            RECT 1.005 1.075 1.295 1.305 ; 
            RECT 1.235 0.395 2.675 0.625 ; 
            RECT 2.385 0.565 2.675 1.985 ; 
            RECT 2.845 0.565 3.135 1.475 ; 
            RECT 2.845 1.925 3.135 2.325 ; 
            RECT 3.075 0.395 3.365 0.795 ; 
            RECT 3.075 1.925 3.825 2.155 ; 
            RECT 3.305 0.395 4.055 0.625 ; 
            RECT 3.535 0.905 4.515 1.135 ; 
            RECT 3.535 2.095 4.515 2.325 ; 
            RECT 4.225 0.395 4.515 0.965 ; 
            RECT 4.455 0.395 5.895 0.625 ; 
            RECT 5.375 1.925 5.665 2.325 ; 
            RECT 5.605 0.565 5.895 0.965 ; 
            RECT 5.605 2.095 6.125 2.325 ; 
            RECT 5.835 0.735 6.355 0.965 ; 
            RECT 5.835 1.585 6.125 2.155 ; 
            RECT 6.065 0.905 6.355 1.815 ; 
            RECT 6.525 1.075 7.275 1.305 ; 
            RECT 6.755 0.565 7.275 1.135 ; 
            RECT 6.985 1.245 7.735 1.475 ; 
            RECT 7.215 0.395 7.505 0.795 ; 
            RECT 7.445 1.415 7.735 2.325 ; 
            RECT 7.675 2.095 8.885 2.325 ; 
            RECT 7.905 1.075 8.655 1.815 ; 
            RECT 8.595 1.075 8.885 1.475 ; 
            RECT 8.825 0.905 9.115 1.305 ; 
            RECT 9.055 0.905 10.035 1.135 ; 
            RECT 9.745 1.075 10.265 1.305 ; 
            RECT 9.745 1.585 10.035 1.985 ; 
            RECT 9.975 1.245 10.495 1.815 ; 
            RECT 10.435 1.415 10.725 1.815 ; 
    END 
END rebank_detff_2 
END LIBRARY 

