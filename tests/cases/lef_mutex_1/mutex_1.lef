# ======================================================================
# mutex_1.lef    stand-in abstract of mutex_1 for tests
# ======================================================================
# Written for the Liberty writer's tests, which read only SIZE.
# It is not the cell's LEF, which Magic writes from the layout.
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO mutex_1
  CLASS CORE ;
  FOREIGN mutex_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN R1
    DIRECTION INPUT ;
    USE SIGNAL ;
  END R1
  PIN R2
    DIRECTION INPUT ;
    USE SIGNAL ;
  END R2
  PIN G1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END G1
  PIN G2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END G2
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
END mutex_1
END LIBRARY
