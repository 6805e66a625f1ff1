VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE nb_slice
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.48 BY 7.56 ;
END nb_slice

MACRO slice_tap
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN slice_tap 0 0 ;
  SIZE 3.36 BY 7.56 ;
  SYMMETRY X ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 3.36 7.78 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VBN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.16 3.36 1.36 ;
    END
  END VBN
  PIN SLEEP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.2 3.36 6.4 ;
    END
  END SLEEP
  OBS
    LAYER Metal1 ;
      RECT 1.43 0.22 1.93 0.99 ;
      RECT 1.43 5.73 1.93 7.34 ;
  END
END slice_tap

END LIBRARY
