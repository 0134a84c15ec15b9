VERSION 5.8 ; 
MACRO rebank_inv_2 
    CLASS CORE  ;
    FOREIGN rebank_inv_2  ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.840 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.410 1.080 0.740 1.250 ; 
                RECT 0.490 1.105 0.775 1.275 ; 
                RECT 0.985 1.080 1.315 1.250 ; 
                RECT 1.065 1.105 1.235 1.275 ; 
        END 
    END A 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 1.840 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.000 1.840 1.015 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.305 2.030 2.910 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 2.480 1.840 2.960 ; 
        END 
    END VPWR 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.145 1.785 0.430 1.955 ; 
                RECT 0.375 1.615 0.545 2.300 ; 
                RECT 0.835 0.415 1.005 0.765 ; 
                RECT 1.295 1.615 1.465 2.300 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 1.840 0.085 ; 
            RECT 0.000 2.635 1.840 2.805 ; 
            RECT 0.375 0.000 0.545 0.895 ; 
            RECT 0.835 1.480 1.005 2.720 ; 
            RECT 1.295 0.000 1.465 0.895 ; 
    END 
END rebank_inv_2 
END LIBRARY 

