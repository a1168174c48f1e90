# Two macros for the LEF reader tests; the SIZE of the second has no BY
VERSION 5.7 ;
MACRO case_good
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END case_good
MACRO case_bad
  CLASS CORE ;
  SIZE 13.92 3.78 ;
END case_bad
END LIBRARY
