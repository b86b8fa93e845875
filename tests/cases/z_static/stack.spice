* made-up three-state inverter: two stack nodes join Z, one by drain and one by source
.subckt made_up_einv A EN VGND VNB VPB VPWR Z
X0 Z A lower VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 lower EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 upper A Z VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Z A upper VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 upper enb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 enb EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X6 enb EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 gated Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 Z VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 Z VGND 1e-16
.ends made_up_einv
.subckt made_up_buffer A VGND VNB VPB VPWR Z
X0 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends made_up_buffer
