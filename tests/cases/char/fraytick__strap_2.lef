# written by hand for the characteriser tests, in the form that Magic writes
VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO fraytick__strap_2
  CLASS CORE ;
  FOREIGN fraytick__strap_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
END fraytick__strap_2
END LIBRARY
