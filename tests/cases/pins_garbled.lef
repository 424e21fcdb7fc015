# pins_cell.lef -- LEF whose IN rectangle lacks a corner for the pin table tests
VERSION 5.7 ;
MACRO zd_driver
  CLASS BLOCK ;
  ORIGIN 5.000 2.000 ;
  SIZE 10.000 BY 8.000 ;
  PIN IN
    DIRECTION INPUT ;
    PORT
      LAYER met4 ;
        RECT -0.500 5.000 0.500 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT -0.500 -2.000 0.500 -1.000 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER met2 ;
        RECT -5.000 1.000 5.000 1.800 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    PORT
      LAYER met2 ;
        RECT -1.000 0.000 1.000 0.500 ;
    END
  END VSS
END zd_driver
