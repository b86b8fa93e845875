* made-up input pin: 1.5 fF on A, and 2 fF behind 250 kohm (tau 0.5 ns)
.subckt made_up_pin A VGND VNB VPB VPWR
ca a vgnd 1.5f
rb a slow 250k
cb slow vgnd 2f
.ends
