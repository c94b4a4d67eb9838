.param   tc1sky130_fd_pr__res_generic_m4=   3.424e-3
.param   tc2sky130_fd_pr__res_generic_m4=  -7.739e-7

.model sky130_fd_pr__res_generic_m3 r tc1 = 3.424e-3 tc2 = -7.739e-7 rsh = 0.047 tref = 30
