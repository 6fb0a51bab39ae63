# ======================================================================
# lat_1.lef    stand-in abstract of lat_1 for tests
# ======================================================================
# Written for the Liberty writer's tests, which read only SIZE.
# It is not the cell's LEF, which Magic writes from the layout.
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO lat_1
  CLASS CORE ;
  FOREIGN lat_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
  END G
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Q
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
END lat_1
END LIBRARY
