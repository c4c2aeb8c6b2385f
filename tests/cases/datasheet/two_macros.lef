# ---------------------------------------------------------------
# two_macros.lef : ump_c2_1 after a smaller macro
# ---------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ump_other_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
  END A
END ump_other_1
MACRO ump_c2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END ump_c2_1
END LIBRARY
