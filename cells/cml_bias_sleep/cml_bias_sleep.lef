VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE nb_slice
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.48 BY 7.56 ;
END nb_slice

MACRO cml_bias_sleep
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_bias_sleep 0 0 ;
  SIZE 15.84 BY 7.56 ;
  SYMMETRY X ;
  PIN VBN
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.16 15.84 1.36 ;
    END
  END VBN
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.2 15.84 6.4 ;
    END
  END SLEEP
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 15.84 7.78 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.84 0.22 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.56 15.84 4 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.77 0.22 0.93 6.61 ;
      RECT 1.185 6.675 1.495 6.985 ;
      RECT 1.675 0.575 1.985 0.885 ;
      RECT 1.725 1.115 1.935 1.405 ;
      RECT 1.725 6.155 1.935 6.445 ;
      RECT 1.75 0.885 1.91 1.115 ;
      RECT 1.75 1.405 1.91 3.95 ;
      RECT 1.75 4.61 1.91 6.155 ;
      RECT 1.75 6.445 1.91 6.61 ;
      RECT 2.27 3.9 2.89 4.1 ;
      RECT 2.27 4.1 2.43 6.61 ;
      RECT 2.685 6.675 2.995 6.985 ;
      RECT 2.73 0.22 2.89 3.9 ;
      RECT 3.225 5.635 3.435 5.925 ;
      RECT 3.25 5.61 3.41 5.635 ;
      RECT 3.25 5.925 3.41 6.61 ;
      RECT 3.42 0.44 3.72 0.9 ;
      RECT 3.42 1.77 3.72 2.23 ;
      RECT 4.345 5.295 4.655 5.605 ;
      RECT 4.72 4.05 11.1 4.21 ;
      RECT 4.72 4.93 10.72 5.09 ;
      RECT 4.72 5.81 11.1 5.97 ;
      RECT 5.055 4.905 5.345 4.93 ;
      RECT 5.055 5.09 5.345 5.115 ;
      RECT 10.9 3.43 11.83 3.59 ;
      RECT 10.9 3.59 11.1 4.05 ;
      RECT 10.9 4.21 11.1 5.81 ;
      RECT 10.9 5.97 11.1 7.34 ;
      RECT 11.33 5.785 11.62 5.81 ;
      RECT 11.33 5.81 11.83 5.97 ;
      RECT 11.33 5.97 11.62 5.995 ;
      RECT 11.895 5.295 12.205 5.605 ;
      RECT 12.86 4.71 13.36 7.34 ;
      RECT 13.73 0.44 14.03 2.23 ;
      RECT 14.69 0.22 15.19 0.885 ;
    LAYER Metal2 ;
      RECT 1.235 6.155 1.445 6.445 ;
      RECT 1.24 6.445 1.44 6.975 ;
      RECT 1.725 1.115 1.935 1.405 ;
      RECT 1.73 1.405 1.93 5.68 ;
      RECT 1.73 5.68 3.475 5.88 ;
      RECT 1.73 6.155 1.93 6.73 ;
      RECT 1.73 6.73 4.6 6.93 ;
      RECT 3.425 1.9 5.3 2.1 ;
      RECT 3.465 1.115 3.675 1.405 ;
      RECT 3.47 0.525 3.67 1.115 ;
      RECT 4.4 5.305 4.6 5.79 ;
      RECT 4.4 5.79 11.62 5.99 ;
      RECT 4.4 5.99 4.6 6.73 ;
      RECT 5.1 2.1 5.3 5.155 ;
      RECT 11.945 6.155 12.155 6.445 ;
      RECT 11.95 5.305 12.15 6.155 ;
  END
END cml_bias_sleep

END LIBRARY
