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
                RECT 7.045 1.105 7.330 1.275 ; 
                RECT 7.080 1.080 7.410 1.250 ; 
                RECT 7.160 0.935 7.445 1.105 ; 
                RECT 7.275 0.255 7.445 0.935 ; 
                RECT 7.390 0.255 7.560 0.425 ; 
                RECT 7.390 0.595 7.560 0.935 ; 
                RECT 7.505 0.595 7.675 0.765 ; 
                RECT 8.310 0.255 8.595 0.425 ; 
                RECT 8.425 0.300 8.595 0.630 ; 
                RECT 9.115 0.855 9.285 1.275 ; 
                RECT 9.230 1.105 9.515 1.445 ; 
                RECT 9.460 0.935 9.630 1.445 ; 
                RECT 9.575 0.935 9.975 1.105 ; 
                RECT 9.575 1.275 9.975 1.445 ; 
                RECT 9.690 0.595 9.860 0.935 ; 
                RECT 9.690 1.445 9.860 2.125 ; 
                RECT 9.805 0.595 9.975 0.765 ; 
                RECT 9.805 1.000 9.975 1.330 ; 
                RECT 9.805 1.955 9.975 2.295 ; 
            LAYER mcon ;
                RECT 7.505 0.595 7.675 0.765 ; 
                RECT 8.425 0.425 8.595 0.595 ; 
                RECT 9.805 0.595 9.975 0.765 ; 
            LAYER met1 ;
                RECT 7.215 0.395 8.195 0.795 ; 
                RECT 8.135 0.395 10.035 0.625 ; 
                RECT 9.745 0.565 10.035 0.795 ; 
        END 
    END CLK 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.445 1.445 3.075 1.615 ; 
                RECT 2.905 1.615 3.305 1.785 ; 
                RECT 3.020 1.785 3.190 2.125 ; 
                RECT 3.135 1.630 3.305 2.300 ; 
                RECT 3.825 0.935 4.110 1.105 ; 
                RECT 3.940 0.595 4.110 0.935 ; 
                RECT 4.055 0.425 4.225 0.765 ; 
                RECT 4.170 0.300 4.340 0.630 ; 
            LAYER mcon ;
                RECT 2.905 1.615 3.075 1.785 ; 
                RECT 3.825 0.935 3.995 1.105 ; 
            LAYER met1 ;
                RECT 2.845 1.585 3.595 1.815 ; 
                RECT 3.305 1.075 3.595 1.645 ; 
                RECT 3.535 1.075 4.055 1.305 ; 
                RECT 3.765 0.905 4.055 1.135 ; 
        END 
    END D 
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
            RECT 0.000 -0.085 11.040 0.085 ; 
            RECT 0.000 2.635 11.040 2.805 ; 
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
            RECT 3.365 1.000 3.535 1.330 ; 
            RECT 3.480 1.105 3.650 1.445 ; 
            RECT 3.595 0.300 3.765 0.630 ; 
            RECT 3.595 1.275 4.455 1.445 ; 
            RECT 3.595 2.090 3.765 2.420 ; 
            RECT 3.710 1.615 3.880 2.295 ; 
            RECT 3.825 1.615 3.995 1.785 ; 
            RECT 4.170 2.090 4.340 2.420 ; 
            RECT 4.205 1.615 4.800 1.785 ; 
            RECT 4.285 0.935 4.455 1.275 ; 
            RECT 4.285 2.125 4.455 2.295 ; 
            RECT 4.400 0.935 5.145 1.105 ; 
            RECT 4.515 0.255 4.915 0.595 ; 
            RECT 4.630 1.445 5.835 1.615 ; 
            RECT 4.630 1.955 4.915 2.125 ; 
            RECT 4.630 2.295 5.030 2.465 ; 
            RECT 4.745 0.595 5.145 0.765 ; 
            RECT 4.745 1.275 4.915 1.445 ; 
            RECT 4.745 2.125 4.915 2.295 ; 
            RECT 4.860 0.300 5.030 0.630 ; 
            RECT 4.860 1.980 5.030 2.310 ; 
            RECT 4.975 0.765 5.145 0.935 ; 
            RECT 5.320 0.000 5.490 0.610 ; 
            RECT 5.320 0.935 5.490 1.445 ; 
            RECT 5.320 1.830 5.490 2.720 ; 
            RECT 5.355 0.935 5.835 1.105 ; 
            RECT 5.665 0.595 5.835 0.935 ; 
            RECT 5.665 1.615 5.950 1.785 ; 
            RECT 5.780 0.595 6.065 0.765 ; 
            RECT 5.780 1.785 5.950 1.955 ; 
            RECT 5.895 0.300 6.065 0.630 ; 
            RECT 5.895 1.630 6.065 2.300 ; 
            RECT 6.010 0.935 6.180 1.330 ; 
            RECT 6.125 0.935 6.295 1.105 ; 
            RECT 6.355 1.480 6.525 2.720 ; 
            RECT 6.470 0.000 6.640 0.610 ; 
            RECT 6.505 1.080 6.835 1.250 ; 
            RECT 6.585 0.935 6.870 1.275 ; 
            RECT 6.700 1.275 6.870 2.465 ; 
            RECT 6.815 0.425 6.985 0.595 ; 
            RECT 6.815 1.445 7.100 2.465 ; 
            RECT 6.930 0.415 7.100 0.745 ; 
            RECT 7.045 1.445 8.020 1.785 ; 
            RECT 7.655 1.080 7.985 1.250 ; 
            RECT 7.735 1.105 7.905 1.275 ; 
            RECT 7.850 0.000 8.020 0.895 ; 
            RECT 7.850 2.110 8.020 2.720 ; 
            RECT 7.965 1.445 8.940 1.615 ; 
            RECT 8.195 2.125 8.365 2.465 ; 
            RECT 8.230 0.935 8.595 1.105 ; 
            RECT 8.310 1.105 8.595 1.275 ; 
            RECT 8.310 1.535 8.480 1.955 ; 
            RECT 8.310 2.125 8.710 2.295 ; 
            RECT 8.425 1.615 8.940 1.785 ; 
            RECT 8.655 2.090 8.825 2.420 ; 
            RECT 8.770 0.425 8.940 1.445 ; 
            RECT 8.885 0.300 9.055 0.630 ; 
            RECT 9.345 0.255 9.515 0.630 ; 
            RECT 9.345 1.630 9.515 2.300 ; 
            RECT 9.460 0.255 10.320 0.425 ; 
            RECT 10.035 1.615 10.320 1.785 ; 
            RECT 10.150 0.425 10.320 1.615 ; 
            RECT 10.495 0.000 10.665 0.610 ; 
            RECT 10.495 1.480 10.665 2.720 ; 
            RECT 10.610 1.785 10.895 1.955 ; 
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
            RECT 3.825 1.615 3.995 1.785 ; 
            RECT 3.825 2.635 3.995 2.805 ; 
            RECT 4.285 -0.085 4.455 0.085 ; 
            RECT 4.285 2.125 4.455 2.295 ; 
            RECT 4.285 2.635 4.455 2.805 ; 
            RECT 4.745 -0.085 4.915 0.085 ; 
            RECT 4.745 0.935 4.915 1.105 ; 
            RECT 4.745 1.955 4.915 2.125 ; 
            RECT 4.745 2.635 4.915 2.805 ; 
            RECT 5.205 -0.085 5.375 0.085 ; 
            RECT 5.205 2.635 5.375 2.805 ; 
            RECT 5.665 -0.085 5.835 0.085 ; 
            RECT 5.665 2.635 5.835 2.805 ; 
            RECT 6.125 -0.085 6.295 0.085 ; 
            RECT 6.125 0.935 6.295 1.105 ; 
            RECT 6.125 2.635 6.295 2.805 ; 
            RECT 6.585 -0.085 6.755 0.085 ; 
            RECT 6.585 2.635 6.755 2.805 ; 
            RECT 6.815 0.425 6.985 0.595 ; 
            RECT 7.045 -0.085 7.215 0.085 ; 
            RECT 7.045 2.635 7.215 2.805 ; 
            RECT 7.505 -0.085 7.675 0.085 ; 
            RECT 7.505 2.635 7.675 2.805 ; 
            RECT 7.735 1.105 7.905 1.275 ; 
            RECT 7.965 -0.085 8.135 0.085 ; 
            RECT 7.965 2.635 8.135 2.805 ; 
            RECT 8.195 2.125 8.365 2.295 ; 
            RECT 8.425 -0.085 8.595 0.085 ; 
            RECT 8.425 1.105 8.595 1.275 ; 
            RECT 8.425 2.635 8.595 2.805 ; 
            RECT 8.885 -0.085 9.055 0.085 ; 
            RECT 8.885 2.635 9.055 2.805 ; 
            RECT 9.345 -0.085 9.515 0.085 ; 
            RECT 9.345 1.785 9.515 1.955 ; 
            RECT 9.345 2.635 9.515 2.805 ; 
            RECT 9.805 -0.085 9.975 0.085 ; 
            RECT 9.805 2.635 9.975 2.805 ; 
            RECT 10.035 1.615 10.205 1.785 ; 
            RECT 10.265 -0.085 10.435 0.085 ; 
            RECT 10.265 2.635 10.435 2.805 ; 
            RECT 10.725 -0.085 10.895 0.085 ; 
            RECT 10.725 2.635 10.895 2.805 ; 
        LAYER met1 ;
            RECT 1.005 0.395 1.295 2.325 ; 
            RECT 1.235 0.395 3.135 0.625 ; 
            RECT 1.235 2.095 2.215 2.325 ; 
            RECT 1.465 0.905 1.755 1.815 ; 
            RECT 1.695 0.905 2.675 1.135 ; 
            RECT 1.925 1.585 2.215 2.155 ; 
            RECT 2.385 2.095 4.515 2.325 ; 
            RECT 2.845 0.565 3.595 0.795 ; 
            RECT 3.305 0.395 4.515 0.625 ; 
            RECT 3.765 1.585 4.515 1.815 ; 
            RECT 4.225 0.565 4.515 1.645 ; 
            RECT 4.685 0.905 4.975 2.155 ; 
            RECT 4.915 0.565 5.205 1.475 ; 
            RECT 5.145 1.245 5.435 1.475 ; 
            RECT 6.065 0.565 6.815 1.305 ; 
            RECT 6.525 1.245 7.275 1.475 ; 
            RECT 6.755 0.395 7.045 0.795 ; 
            RECT 6.985 1.415 7.275 2.325 ; 
            RECT 7.215 2.095 8.425 2.325 ; 
            RECT 7.445 1.075 8.195 1.815 ; 
            RECT 8.135 1.075 8.425 1.475 ; 
            RECT 8.365 0.905 8.655 1.305 ; 
            RECT 8.595 0.905 9.575 1.135 ; 
            RECT 9.285 1.075 9.805 1.305 ; 
            RECT 9.285 1.585 9.575 1.985 ; 
            RECT 9.515 1.245 10.035 1.815 ; 
            RECT 9.975 1.415 10.265 1.815 ; 
    END 
END rebank_detff_1 
END LIBRARY 

