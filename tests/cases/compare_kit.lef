# Small kit LEF for tests/test_compare.py
VERSION 5.7 ;

SITE  CoreSite
    CLASS       CORE ;
    SIZE        0.48 BY 3.78 ;
END  CoreSite

MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_inv_1

MACRO sg13g2_dlygate4sd3_1
  CLASS CORE ;
  SIZE 4.32 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_dlygate4sd3_1

MACRO sg13g2_fill_1
  CLASS CORE SPACER ;
  SIZE 0.48 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_fill_1

END LIBRARY
