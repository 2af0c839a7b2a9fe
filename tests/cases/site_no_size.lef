# rowbase LEF post-pass test input: site LEF without SIZE
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE rb_site
  CLASS CORE ;
  SYMMETRY Y ;
END rb_site

END LIBRARY
