# rowbase LEF post-pass test input: site LEF with a doubled point in the SIZE width
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE rb_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0..48 BY 3.15 ;
END rb_site

END LIBRARY
