VERSION 5.7 ;
MACRO mustick_cm_inv_1
  CLASS CORE ;
  SIZE 1.700 BY 2.720 ;
END mustick_cm_inv_1
