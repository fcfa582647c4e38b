# written by ubchain build from rules/ubchain_template.csv; do not edit
VERSION 5.8 ;
SITE ubchain_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.330 ;
END ubchain_site

END LIBRARY
