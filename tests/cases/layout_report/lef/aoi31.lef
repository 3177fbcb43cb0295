MACRO aoi31
  CLASS CORE ;
  SIZE 2.88 BY 3.78 ;
END aoi31
