VERSION 5.8 ;

MACRO kit_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kit_nand2_1 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END kit_nand2_1

MACRO kit_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kit_inv_2 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END kit_inv_2

END LIBRARY
