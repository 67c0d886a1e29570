VERSION 5.7 ;

SITE ovel_lv_unit
  CLASS CORE ;
  SYMMETRY Y ;
END ovel_lv_unit

END LIBRARY
