# a library that holds sg13g2_inv_2 and no sg13g2_inv_1
VERSION 5.8 ;
MACRO sg13g2_inv_2
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END sg13g2_inv_2
END LIBRARY
