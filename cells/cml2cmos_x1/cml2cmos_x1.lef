VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE nb_slice
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.48 BY 7.56 ;
END nb_slice

MACRO cml2cmos_x1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml2cmos_x1 0 0 ;
  SIZE 19.2 BY 7.56 ;
  SYMMETRY X ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.14 5.84 6.34 6.94 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.06 5.84 8.26 6.94 ;
    END
  END AN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.18 1.325 17.38 2.285 ;
    END
  END Y
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.16 19.2 1.36 ;
    END
  END VBN
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 19.2 7.78 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 19.2 0.22 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.56 19.2 4 ;
    END
  END VDD
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.2 19.2 6.4 ;
    END
  END SLEEP
  OBS
    LAYER Metal1 ;
      RECT 0.77 0.22 0.93 3.95 ;
      RECT 1.75 0.95 1.91 4.135 ;
      RECT 1.75 4.135 11.71 4.385 ;
      RECT 1.75 4.385 1.91 6.57 ;
      RECT 2.705 5.155 2.915 5.445 ;
      RECT 2.73 0.22 2.89 3.95 ;
      RECT 2.73 4.57 2.89 5.155 ;
      RECT 2.73 5.445 2.89 6.57 ;
      RECT 3.71 0.95 3.87 4.135 ;
      RECT 3.71 4.385 3.87 6.57 ;
      RECT 4.665 5.155 4.875 5.445 ;
      RECT 4.69 0.22 4.85 3.95 ;
      RECT 4.69 4.57 4.85 5.155 ;
      RECT 4.69 5.445 4.85 6.57 ;
      RECT 5.595 0.455 5.905 0.765 ;
      RECT 5.67 0.95 5.83 4.135 ;
      RECT 5.67 4.385 5.83 6.57 ;
      RECT 6.085 6.64 6.395 6.95 ;
      RECT 6.625 5.155 6.835 5.445 ;
      RECT 6.65 0.22 6.81 3.95 ;
      RECT 6.65 4.57 6.81 5.155 ;
      RECT 6.65 5.445 6.81 6.57 ;
      RECT 7.63 0.95 7.79 4.135 ;
      RECT 7.63 4.385 7.79 6.57 ;
      RECT 8.005 6.64 8.315 6.95 ;
      RECT 8.585 4.695 8.795 4.985 ;
      RECT 8.61 0.22 8.77 3.95 ;
      RECT 8.61 4.57 8.77 4.695 ;
      RECT 8.61 4.985 8.77 6.57 ;
      RECT 9.59 0.95 9.75 4.135 ;
      RECT 9.59 4.385 9.75 6.57 ;
      RECT 10.545 4.695 10.755 4.985 ;
      RECT 10.57 0.22 10.73 3.95 ;
      RECT 10.57 4.57 10.73 4.695 ;
      RECT 10.57 4.985 10.73 6.57 ;
      RECT 11.55 0.95 11.71 4.135 ;
      RECT 11.55 4.385 11.71 6.57 ;
      RECT 12.505 4.695 12.715 4.985 ;
      RECT 12.53 0.22 12.69 3.95 ;
      RECT 12.53 4.57 12.69 4.695 ;
      RECT 12.53 4.985 12.69 6.57 ;
      RECT 13.45 0.22 13.95 0.99 ;
      RECT 13.735 3.635 13.945 3.925 ;
      RECT 13.76 1.93 14.65 2.53 ;
      RECT 13.76 2.53 13.92 3.635 ;
      RECT 13.76 3.925 13.92 4.5 ;
      RECT 13.94 4.685 14.25 4.995 ;
      RECT 13.99 6.155 14.2 6.445 ;
      RECT 13.995 4.995 14.195 6.155 ;
      RECT 14.245 3.055 14.455 3.345 ;
      RECT 14.27 3.345 14.43 4.5 ;
      RECT 14.725 4.735 15.795 4.945 ;
      RECT 14.79 3.5 14.95 4.685 ;
      RECT 14.79 4.685 15.795 4.735 ;
      RECT 14.79 4.945 15.795 4.995 ;
      RECT 15.3 3.5 15.98 3.635 ;
      RECT 15.3 3.635 16.005 3.925 ;
      RECT 15.3 3.925 15.98 4.5 ;
      RECT 15.82 2.5 15.98 3.5 ;
      RECT 16.305 3.055 16.515 3.345 ;
      RECT 16.33 2.5 16.49 3.055 ;
      RECT 16.33 3.345 16.49 4.5 ;
      RECT 16.825 3.635 17.035 3.925 ;
      RECT 16.85 0.22 17.01 1.87 ;
      RECT 16.85 2.5 17.01 3.635 ;
      RECT 16.85 3.925 17.01 4.5 ;
      RECT 17.03 4.685 17.34 4.995 ;
      RECT 17.335 2.04 17.545 2.33 ;
      RECT 17.36 0.87 17.52 2.04 ;
      RECT 17.36 2.33 17.52 4.5 ;
    LAYER Metal2 ;
      RECT 2.665 5.2 17.285 5.4 ;
      RECT 5.645 1.115 5.855 1.405 ;
      RECT 5.65 0.465 5.85 1.115 ;
      RECT 8.545 4.74 15.015 4.94 ;
      RECT 13.735 3.635 13.945 4.4 ;
      RECT 13.99 6.155 14.2 6.445 ;
      RECT 13.995 5.9 14.195 6.155 ;
      RECT 13.995 6.445 14.195 6.7 ;
      RECT 14.205 3.1 16.555 3.3 ;
      RECT 15.795 3.635 16.005 4.4 ;
      RECT 16.31 3.3 16.51 5.2 ;
      RECT 16.825 3.635 17.035 4.4 ;
      RECT 17.085 4.695 17.285 5.2 ;
      RECT 17.38 2.085 17.585 2.285 ;
  END
END cml2cmos_x1

END LIBRARY
