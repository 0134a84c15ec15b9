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
                RECT 0.525 1.080 0.855 1.250 ; 
                RECT 0.605 1.105 0.775 1.275 ; 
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
                RECT 0.835 0.415 1.005 0.745 ; 
                RECT 0.835 1.630 1.005 2.300 ; 
                RECT 0.950 0.425 1.235 0.595 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 1.380 0.085 ; 
            RECT 0.000 2.635 1.380 2.805 ; 
            RECT 0.375 0.000 0.545 0.895 ; 
            RECT 0.375 1.480 0.545 2.720 ; 
    END 
END rebank_inv_1 
END LIBRARY 

