VERSION 5.7 ;
MACRO mustick_cm_inv_1
  CLASS CORE ;
END mustick_cm_inv_1
