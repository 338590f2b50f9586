# cell outline of the writer tests
VERSION 5.7 ;
MACRO ep_test_and2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 6.800 ;
  SITE ep_slice ;
END ep_test_and2
END LIBRARY
