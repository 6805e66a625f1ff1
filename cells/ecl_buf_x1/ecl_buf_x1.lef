VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE nb_slice
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.48 BY 7.56 ;
END nb_slice

MACRO ecl_buf_x1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ecl_buf_x1 0 0 ;
  SIZE 36 BY 7.56 ;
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
        RECT 21.98 1.73 22.18 4.325 ;
    END
  END Y
  PIN YN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.74 2.77 27.94 4.325 ;
    END
  END YN
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.16 36 1.36 ;
    END
  END VBN
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 36 7.78 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 36 0.22 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.56 36 4 ;
    END
  END VDD
  PIN SLEEP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.2 36 6.4 ;
    END
  END SLEEP
  OBS
    LAYER Metal1 ;
      RECT 0.43 5.835 0.93 6.435 ;
      RECT 0.77 0.22 0.93 5.835 ;
      RECT 1.675 0.455 1.985 0.765 ;
      RECT 1.725 3.41 1.935 3.7 ;
      RECT 1.75 0.95 1.91 3.41 ;
      RECT 1.75 3.7 1.91 4.95 ;
      RECT 2.73 0.22 2.89 4.95 ;
      RECT 3.685 3.41 3.895 3.7 ;
      RECT 3.71 0.95 3.87 3.41 ;
      RECT 3.71 3.7 3.87 4.95 ;
      RECT 4.67 6.14 4.97 7.34 ;
      RECT 4.69 0.22 4.85 4.95 ;
      RECT 5.645 3.41 5.855 3.7 ;
      RECT 5.67 0.95 5.83 3.41 ;
      RECT 5.67 3.7 5.83 4.95 ;
      RECT 6.43 6.14 16.525 6.6 ;
      RECT 6.65 0.22 6.81 4.95 ;
      RECT 9.6 2.295 11.55 2.535 ;
      RECT 9.65 4.565 11.5 4.805 ;
      RECT 10.225 2.77 10.925 4.325 ;
      RECT 15.4 2.295 17.35 2.535 ;
      RECT 15.45 4.565 19.42 4.805 ;
      RECT 16.025 2.77 16.725 4.325 ;
      RECT 16.225 4.805 16.525 6.14 ;
      RECT 19.13 2.295 23.15 2.535 ;
      RECT 21.25 4.565 23.1 4.805 ;
      RECT 21.825 2.77 22.525 4.325 ;
      RECT 21.925 4.805 22.425 7.34 ;
      RECT 24.93 2.295 28.95 2.535 ;
      RECT 27.05 4.565 28.9 4.805 ;
      RECT 27.625 2.77 28.325 4.325 ;
      RECT 27.725 4.805 28.225 7.34 ;
      RECT 31.5 0.22 31.72 0.77 ;
      RECT 31.5 0.77 34.92 0.93 ;
      RECT 31.5 0.93 31.72 2.73 ;
      RECT 31.5 2.73 34.92 2.89 ;
      RECT 31.5 2.89 31.72 3.33 ;
      RECT 31.5 3.33 34.92 3.49 ;
      RECT 31.5 3.49 31.72 5.29 ;
      RECT 31.5 5.29 34.92 5.45 ;
      RECT 31.82 6.33 32.12 6.79 ;
      RECT 31.92 1.75 34.92 1.91 ;
      RECT 31.92 4.31 34.92 4.47 ;
      RECT 33.275 1.725 33.565 1.75 ;
      RECT 33.275 1.91 33.565 1.935 ;
      RECT 33.275 4.285 33.565 4.31 ;
      RECT 33.275 4.47 33.565 4.495 ;
      RECT 33.58 6.33 33.88 7.34 ;
      RECT 35.105 1.105 35.415 1.415 ;
    LAYER Metal2 ;
      RECT 1.685 3.305 17.3 3.805 ;
      RECT 1.725 1.115 1.935 1.405 ;
      RECT 1.73 0.465 1.93 1.115 ;
      RECT 9.65 2.77 11.5 3.305 ;
      RECT 9.65 3.805 11.5 4.325 ;
      RECT 10.475 4.54 10.675 5.5 ;
      RECT 10.475 5.5 32.07 5.7 ;
      RECT 15.45 2.77 17.3 3.305 ;
      RECT 15.45 3.805 17.3 4.325 ;
      RECT 19.175 2.27 19.375 4.83 ;
      RECT 21.25 2.77 21.98 4.325 ;
      RECT 22.18 1.73 33.565 1.93 ;
      RECT 22.18 2.77 23.1 4.325 ;
      RECT 24.975 2.27 25.175 5.5 ;
      RECT 27.05 2.77 27.74 4.325 ;
      RECT 27.875 4.325 33.565 4.49 ;
      RECT 27.94 2.77 28.9 4.125 ;
      RECT 27.94 4.125 33.565 4.325 ;
      RECT 31.87 5.7 32.07 6.705 ;
      RECT 35.155 1.115 35.365 1.405 ;
      RECT 35.16 0.86 35.36 1.115 ;
      RECT 35.16 1.405 35.36 1.66 ;
  END
END ecl_buf_x1

END LIBRARY
