# acs_test_gate_1
# Hand-written case for test_area_table.py
VERSION 5.8 ;

MACRO acs_test_gate_1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN acs_test_gate_1 0 0 ;
  SIZE 4.8 BY 7.56 ;
  SYMMETRY X Y ;
END acs_test_gate_1

END LIBRARY
