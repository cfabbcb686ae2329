# Small bf LEF for tests/test_kitcheck.py
VERSION 5.8 ;

MACRO bf_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END bf_inv_1

MACRO bf_dlyasym
  CLASS CORE ;
  SIZE 12.48 BY 3.78 ;
END bf_dlyasym

MACRO bf_tbuf
  CLASS CORE ;
  SIZE 5.28 BY 3.78 ;
END bf_tbuf

MACRO bf_fill_1
  CLASS CORE SPACER ;
  SIZE 0.48 BY 3.78 ;
END bf_fill_1

END LIBRARY
