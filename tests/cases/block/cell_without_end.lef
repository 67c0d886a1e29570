VERSION 5.7 ;
MACRO case_one
  CLASS CORE ;
  SIZE 0.96 BY 3.33 ;
  SITE ovel_lv_unit ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.1 1.2 0.4 1.4 ;
    END
  END A
END LIBRARY
