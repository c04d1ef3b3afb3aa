VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO test_cell_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END test_cell_1

MACRO test_cell_12
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.000 BY 2.500 ;
  SITE unithd ;
END test_cell_12

END LIBRARY
