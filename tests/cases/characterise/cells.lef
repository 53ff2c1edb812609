# Characterise test macros
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tc_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 2.72 ;
  SITE unithd ;
END tc_inv_1

MACRO tc_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.84 BY 2.72 ;
  SITE unithd ;
END tc_nand2_1

END LIBRARY
