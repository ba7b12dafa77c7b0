VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO demo__clkinv_16
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.120 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
  END A
END demo__clkinv_16

MACRO demo__clkinv_8
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
  END A
  OBS
    LAYER li1 ;
      RECT 0.085 0.255 5.895 2.465 ;
  END
END demo__clkinv_8

MACRO demo__nosize_1
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
  END A
END demo__nosize_1

END LIBRARY
