# two macros whose areas differ in both directions
VERSION 5.8 ;
MACRO sg13g2_inv_2
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END sg13g2_inv_2
MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END sg13g2_inv_1
MACRO sg13g2_inv_4
  CLASS CORE ;
  SIZE 2.4 BY 3.78 ;
END sg13g2_inv_4
END LIBRARY
