MACRO sg13g2_nand2_1
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END sg13g2_nand2_1
MACRO sg13g2_xor2_1
  CLASS CORE ;
  SIZE 4.32 BY 3.78 ;
END sg13g2_xor2_1
