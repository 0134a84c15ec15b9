VERSION 5.8 ; 
MACRO rebank_inv_1 
    CLASS CORE  ;
    FOREIGN rebank_inv_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.380 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.145 1.105 0.430 1.275 ; 
                RECT 0.180 1.080 0.510 1.250 ; 
        END 
    END A 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 1.380 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.000 1.380 1.015 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.305 1.570 2.910 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 2.480 1.380 2.960 ; 
        END 
    END VPWR 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.605 0.765 0.890 0.935 ; 
                RECT 0.720 0.415 0.890 0.765 ; 
                RECT 0.720 0.935 0.890 2.300 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 1.380 0.085 ; 
            RECT 0.000 2.635 1.380 2.805 ; 
            RECT 0.260 0.000 0.430 0.895 ; 
            RECT 0.260 1.480 0.430 2.720 ; 
        LAYER mcon ;
            RECT 0.145 -0.085 0.315 0.085 ; 
            RECT 0.145 2.635 0.315 2.805 ; 
            RECT 0.605 -0.085 0.775 0.085 ; 
            RECT 0.605 2.635 0.775 2.805 ; 
            RECT 1.065 -0.085 1.235 0.085 ; 
            RECT 1.065 2.635 1.235 2.805 ; 
    END 
END rebank_inv_1 
END LIBRARY 

