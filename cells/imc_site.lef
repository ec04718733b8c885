VERSION 5.7 ;
SITE imc_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 11.340 ;
END imc_site
END LIBRARY
