* cells with one fault each
.subckt no_model A X VPWR VGND VPB VNB
XN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP1 X A VPWR VPB w=2 l=0.15
.ends no_model
.subckt no_width A X VPWR VGND VPB VNB
XN1 X A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15
.ends no_width
.subckt unreadable_length A X VPWR VGND VPB VNB
XN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.1x5
.ends unreadable_length
.subckt three_nodes A X VPWR VGND VPB VNB
XN1 X A VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends three_nodes
.subckt no_device A X VPWR VGND VPB VNB
C1 A X 1f
.ends no_device
.subckt continued A X VPWR VGND VPB VNB
XN1 X A VGND VNB
+ sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
.ends continued
.subckt open_end A X VPWR VGND VPB VNB
XN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
