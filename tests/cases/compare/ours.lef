VERSION 5.8 ;
MACRO tspc_mdff
  CLASS CORE ;
  SIZE 5.000 BY 3.000 ;
  SITE DenseSite ;
END tspc_mdff
MACRO inv_1
  CLASS CORE ;
  SIZE 1.000 BY 3.000 ;
  SITE DenseSite ;
END inv_1
END LIBRARY
