* the small driver with a capacitor value that is no number
.subckt sky130_fd_sc_hd__ebufn_1 A TE_B VGND VNB VPB VPWR Z
X0 Z inb pmid VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.6 as=0.4 ps=2 w=1 l=0.15
X1 en TE_B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X2 pmid TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.4 pd=2 as=0.3 ps=2.6 w=1 l=0.15
X3 inb A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.64 l=0.15
X4 nmid en VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.65 l=0.15
X5 Z inb nmid VNB sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.1 ps=1 w=0.65 l=0.15
X6 en TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.64 l=0.15
X7 inb A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
Cw0 Z VGND 2e-1x6
Cw1 Z pmid 1e-16
Cw2 nmid VGND 1e-17
.ends sky130_fd_sc_hd__ebufn_1
