VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE nb_slice
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.48 BY 7.56 ;
END nb_slice

MACRO cml_buf_x1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_buf_x1 0 0 ;
  SIZE 17.28 BY 7.56 ;
  SYMMETRY X ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.14 1.46 6.34 2.56 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.9 1.46 12.1 2.56 ;
    END
  END AN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.9 4.54 12.1 5.64 ;
    END
  END Y
  PIN YN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.14 4.54 6.34 5.64 ;
    END
  END YN
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.16 17.28 1.36 ;
    END
  END VBN
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 17.28 7.78 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.28 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.37 0.22 0.53 2.62 ;
      RECT 0.46 4.565 7.165 4.805 ;
      RECT 0.46 4.805 0.92 5.46 ;
      RECT 0.46 6.92 0.92 7.34 ;
      RECT 0.735 2.795 1.045 3.105 ;
      RECT 1.225 3.41 1.435 3.7 ;
      RECT 1.25 0.62 1.41 3.41 ;
      RECT 2.13 0.22 2.29 2.62 ;
      RECT 5.265 2.295 7.215 2.535 ;
      RECT 5.89 2.77 6.59 4.325 ;
      RECT 11.065 2.295 13.015 2.535 ;
      RECT 11.115 4.565 16.82 4.805 ;
      RECT 11.69 2.77 12.39 4.325 ;
      RECT 16.36 4.805 16.82 5.46 ;
      RECT 16.36 6.92 16.82 7.34 ;
      RECT 16.37 0.22 16.87 1.19 ;
    LAYER Metal2 ;
      RECT 0.785 1.115 0.995 1.405 ;
      RECT 0.79 1.405 0.99 3.095 ;
      RECT 1.185 3.305 12.965 3.805 ;
      RECT 5.315 2.77 7.165 3.305 ;
      RECT 5.315 3.805 7.165 4.325 ;
      RECT 11.115 2.77 12.965 3.305 ;
      RECT 11.115 3.805 12.965 4.325 ;
  END
END cml_buf_x1

END LIBRARY
