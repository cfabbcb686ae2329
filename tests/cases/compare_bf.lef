# Small bf LEF for tests/test_compare.py
VERSION 5.8 ;

SITE bf_site
  CLASS CORE ;
  SIZE 0.48 BY 5.04 ;
END bf_site

MACRO bf_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 5.04 ;
  SITE bf_site ;
END bf_inv_1

MACRO bf_dlyasym
  CLASS CORE ;
  SIZE 12.48 BY 5.04 ;
  SITE bf_site ;
END bf_dlyasym

MACRO bf_fill_1
  CLASS CORE SPACER ;
  SIZE 0.48 BY 5.04 ;
  SITE bf_site ;
END bf_fill_1

END LIBRARY
