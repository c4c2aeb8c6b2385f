# ---------------------------------------------------------------
# ump_hsc_1.lef : double-height controller, 14 unithddbl sites
# ---------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ump_hsc_1
  CLASS CORE ;
  FOREIGN ump_hsc_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN WACK
    DIRECTION OUTPUT ;
  END WACK
END ump_hsc_1
END LIBRARY
