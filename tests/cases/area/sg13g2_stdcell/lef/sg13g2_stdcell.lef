# made-up sizes under the kit's cell names, for the area script's test
MACRO sg13g2_mux4_1
  CLASS CORE ;
  SIZE 7 BY 4 ;
END sg13g2_mux4_1
MACRO sg13g2_dlhq_1
  CLASS CORE ;
  SIZE 5 BY 2 ;
END sg13g2_dlhq_1
MACRO sg13g2_dlhq_10
  CLASS CORE ;
  SIZE 50 BY 2 ;
END sg13g2_dlhq_10
END LIBRARY
