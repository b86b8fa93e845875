* hover-bus full bus @case@ at @corner@, Z @edge@ from @driver@ at @slew@ index slew, held by @holder@@stand_ins@
@models@
@netlists@
.temp @temp@
.option itl1=500 itl2=200 itl4=100
vvpwr vpwr 0 @vdd@
vvpb vpb 0 @vdd@
vvgnd vgnd 0 0
vvnb vnb 0 0
* wire
@wire@
* drivers
@drivers@
* receivers
@receivers@
@hold@
* breakpoints every fine step where the bus moves
@pace@
.control
tran @step@ @stop@ 0 @coarse@
@meas@
.endc
.end
