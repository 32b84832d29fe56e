VERSION 5.7 ;
MACRO made_up_good
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END made_up_good
MACRO made_up_no_by
  CLASS CORE ;
  SIZE 1.380 2.720 ;
END made_up_no_by
MACRO made_up_short
  CLASS CORE ;
  SIZE 1.380 BY ;
END made_up_short
MACRO made_up_letter
  CLASS CORE ;
  SIZE 1.38O BY 2.720 ;
END made_up_letter
END LIBRARY
