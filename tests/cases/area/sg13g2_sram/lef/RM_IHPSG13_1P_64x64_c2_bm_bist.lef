# a made-up macro of the kit's name, for the area script's test
MACRO RM_IHPSG13_1P_64x64_c2_bm_bist
  CLASS BLOCK ;
  SIZE 409.6 BY 100 ;
END RM_IHPSG13_1P_64x64_c2_bm_bist
END LIBRARY
