# cell outline without its size
VERSION 5.7 ;
MACRO ep_test_and2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE ep_slice ;
END ep_test_and2
END LIBRARY
