VERSION 5.7 ;

MACRO test_cell_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 2.720 ;
  SITE unithd ;
END test_cell_1

MACRO test_cell_2
  CLASS CORE ;
  SIZE 1.380 BY 2.720
  SITE unithd ;
END test_cell_2

MACRO test_cell_3
  CLASS CORE ;
  SIZE 1.380 BY -2.720 ;
END test_cell_3

MACRO test_cell_4
  CLASS CORE ;
  SITE unithd ;
END test_cell_4

END LIBRARY
