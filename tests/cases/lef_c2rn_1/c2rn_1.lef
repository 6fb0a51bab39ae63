# ======================================================================
# c2rn_1.lef    stand-in abstract of c2rn_1 for tests
# ======================================================================
# Written for the Liberty writer's tests, which read only SIZE.
# It is not the cell's LEF, which Magic writes from the layout.
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO c2rn_1
  CLASS CORE ;
  FOREIGN c2rn_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
  END B
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
  END RN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
END c2rn_1
END LIBRARY
