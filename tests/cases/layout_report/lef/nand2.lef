MACRO nand2
  CLASS CORE ;
  SIZE 2.40 BY 3.78 ;
END nand2
