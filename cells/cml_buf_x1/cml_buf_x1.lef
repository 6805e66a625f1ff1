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
  SIZE 20.16 BY 7.56 ;
  SYMMETRY X ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.46 1.46 10.66 2.56 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.22 1.46 16.42 2.56 ;
    END
  END AN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.22 4.54 16.42 5.64 ;
    END
  END Y
  PIN YN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.46 4.54 10.66 5.64 ;
    END
  END YN
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.16 20.16 1.36 ;
    END
  END VBN
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 20.16 7.78 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 20.16 0.22 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.56 20.16 4 ;
    END
  END VDD
  PIN SLEEP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.2 20.16 6.4 ;
    END
  END SLEEP
  OBS
    LAYER Metal1 ;
      RECT 0.43 5.83 0.93 6.43 ;
      RECT 0.77 0.22 0.93 5.83 ;
      RECT 1.59 5.735 1.89 7.34 ;
      RECT 1.725 3.41 1.935 3.7 ;
      RECT 1.75 0.95 1.91 3.41 ;
      RECT 1.75 3.7 1.91 4.95 ;
      RECT 2.73 0.22 2.89 4.95 ;
      RECT 3.35 5.735 3.65 6.195 ;
      RECT 3.635 0.455 3.945 0.765 ;
      RECT 3.685 3.41 3.895 3.7 ;
      RECT 3.71 0.95 3.87 3.41 ;
      RECT 3.71 3.7 3.87 4.95 ;
      RECT 4.01 5.735 4.31 7.34 ;
      RECT 4.69 0.22 4.85 4.95 ;
      RECT 5.645 3.41 5.855 3.7 ;
      RECT 5.67 0.95 5.83 3.41 ;
      RECT 5.67 3.7 5.83 4.95 ;
      RECT 5.77 5.735 10.12 6.195 ;
      RECT 6.65 0.22 6.81 4.95 ;
      RECT 9.595 2.295 11.545 2.535 ;
      RECT 9.645 4.565 11.495 4.805 ;
      RECT 9.82 4.805 10.12 5.735 ;
      RECT 10.22 2.77 10.92 4.325 ;
      RECT 15.395 2.295 17.345 2.535 ;
      RECT 15.445 4.565 17.295 4.805 ;
      RECT 16.02 2.77 16.72 4.325 ;
    LAYER Metal2 ;
      RECT 1.685 3.305 17.295 3.805 ;
      RECT 3.355 5.865 16.42 6.065 ;
      RECT 3.685 1.115 3.895 1.405 ;
      RECT 3.69 0.465 3.89 1.115 ;
      RECT 9.645 2.77 11.495 3.305 ;
      RECT 9.645 3.805 11.495 4.325 ;
      RECT 15.445 2.77 17.295 3.305 ;
      RECT 15.445 3.805 17.295 4.325 ;
      RECT 16.22 5.64 16.42 5.865 ;
  END
END cml_buf_x1

END LIBRARY
