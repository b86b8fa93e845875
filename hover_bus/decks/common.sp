@models@
.include "@netlist@"
.temp @temp@
.option itl1=500 itl2=200 itl4=100
vvpwr vpwr 0 @vdd@
vvpb vpb 0 @vdd@
vvgnd vgnd 0 0
vvnb vnb 0 0
xdut @ports@ @cell@
