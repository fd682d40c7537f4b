# Written by ibsplitvt build from ibsplitvt/template.py
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE ibsplitvt_dbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END ibsplitvt_dbl
END LIBRARY
