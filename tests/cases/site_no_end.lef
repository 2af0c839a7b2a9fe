# rowbase LEF post-pass test input: site LEF whose SITE block has no END
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE rb_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.15 ;

END LIBRARY
