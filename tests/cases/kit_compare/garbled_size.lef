# sg13g2_inv_1 whose SIZE line has lost its height
VERSION 5.8 ;
MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.44 BY ;
END sg13g2_inv_1
END LIBRARY
