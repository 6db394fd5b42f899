VERSION 5.8 ;
MACRO cell_low
  SIZE 1.92 BY 3.78 ;
END cell_low
MACRO cell_tall
  SIZE 1.92 BY 7.56 ;
END cell_tall
END LIBRARY
