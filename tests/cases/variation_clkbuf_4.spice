* sky130_fd_sc_hd__clkbuf_4, extracted by Magic
.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
X0 VPWR A a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.165 pd=1.33 as=0.265 ps=2.53 w=1 l=0.15
X1 VGND a_27_47 X VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0588 ps=0.7 w=0.42 l=0.15
X2 VGND a_27_47 X VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X3 X a_27_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X4 X a_27_47 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X5 VGND A a_27_47 VNB sky130_fd_pr__nfet_01v8 ad=0.07035 pd=0.755 as=0.1113 ps=1.37 w=0.42 l=0.15
X6 VPWR a_27_47 X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.6 as=0.14 ps=1.28 w=1 l=0.15
X7 X a_27_47 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.07035 ps=0.755 w=0.42 l=0.15
X8 X a_27_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.165 ps=1.33 w=1 l=0.15
X9 VPWR a_27_47 X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
Cw0 A VGND 4.309e-17
Cw1 A VNB 1.1422e-16
Cw2 A VPB 3.214e-17
Cw3 A VPWR 2.195e-17
Cw4 A X 1.395e-17
Cw5 A a_27_47 1.9501e-16
Cw6 VGND VNB 3.5695e-16
Cw7 VGND VPB 5.83e-18
Cw8 VGND VPWR 5.704e-17
Cw9 VGND X 2.167e-16
Cw10 VGND a_27_47 1.4859e-16
Cw11 VNB VPB 6.0476e-16
Cw12 VNB VPWR 3.0389e-16
Cw13 VNB X 6.701e-17
Cw14 VNB a_27_47 4.0503e-16
Cw15 VPB VPWR 6.687e-17
Cw16 VPB X 1.216e-17
Cw17 VPB a_27_47 1.4287e-16
Cw18 VPWR X 3.1717e-16
Cw19 VPWR a_27_47 2.2087e-16
Cw20 X a_27_47 3.2923e-16
.ends sky130_fd_sc_hd__clkbuf_4
