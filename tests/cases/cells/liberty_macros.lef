VERSION 5.7 ;
MACRO sky130_fd_sc_hd__plain_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END sky130_fd_sc_hd__plain_1
MACRO sky130_fd_sc_hd__twosizes_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SIZE 2.760 BY 2.720 ;
END sky130_fd_sc_hd__twosizes_1
MACRO sky130_fd_sc_hd__nosize_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
END sky130_fd_sc_hd__nosize_1
MACRO sky130_fd_sc_hd__garbledsize_1
  CLASS CORE ;
  SIZE 1.380 2.720 ;
END sky130_fd_sc_hd__garbledsize_1
MACRO sky130_fd_sc_hd__wordsize_1
  CLASS CORE ;
  SIZE wide BY 2.720 ;
END sky130_fd_sc_hd__wordsize_1
MACRO sky130_fd_sc_hd__zerosize_1
  CLASS CORE ;
  SIZE 0.000 BY 2.720 ;
END sky130_fd_sc_hd__zerosize_1
MACRO sky130_fd_sc_hd__unended_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
MACRO sky130_fd_sc_hd__twice_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__twice_1
MACRO sky130_fd_sc_hd__twice_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__twice_1
MACRO sky130_fd_sc_hd__last_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
