VERSION 5.7 ;

MACRO good_nand2
  PIN B
    DIRECTION INPUT ;
  END B
  PIN A
    DIRECTION INPUT ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END good_nand2

MACRO wrapped_nand2
  PIN A
    DIRECTION INPUT ;
  END A
  PIN B
    DIRECTION INPUT ;
  END B
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END wrapped_nand2

MACRO no_direction
  PIN A
    DIRECTION INPUT ;
  END A
  PIN B
    USE SIGNAL ;
  END B
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END no_direction

MACRO no_ground
  PIN A
    DIRECTION INPUT ;
  END A
  PIN B
    DIRECTION INPUT ;
  END B
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END no_ground

END LIBRARY
