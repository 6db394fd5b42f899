VERSION 5.8 ;
MACRO sg13g2_nand3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.5 BY 2.0 ;
  SITE CoreSite ;
END sg13g2_nand3_1
MACRO sg13g2_inv_1
  CLASS CORE ;
  SITE CoreSite ;
END sg13g2_inv_1
END LIBRARY
