VERSION 5.7 ;
MACRO sky130_fd_sc_hd__buf_2
  CLASS CORE ;
  SIZE 1.840 2.720 ;
END sky130_fd_sc_hd__buf_2
END LIBRARY
