VERSION 5.7 ;

SITE ovel_lv_unit
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.33 ;
END ovel_lv_unit

END LIBRARY
