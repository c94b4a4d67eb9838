* a buffer with an enable pin that a tree driver cannot connect
.subckt kurowire__boost_drv A EN X VPWR VGND VPB VNB
XN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP1 X A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
