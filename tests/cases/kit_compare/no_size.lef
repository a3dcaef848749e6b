# sg13g2_inv_1 without a SIZE line, before a macro that has one
VERSION 5.8 ;
MACRO sg13g2_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sg13g2_inv_1 0 0 ;
  SITE CoreSite ;
END sg13g2_inv_1
MACRO sg13g2_inv_2
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END sg13g2_inv_2
END LIBRARY
