* hover-bus enable arc @cell@ @pin@ to Z at @corner@ after driving, disabling and pulling Z
@common@
vin @pin@ 0 pwl(0 @on@ @disable@ @on@ @disabled@ @off@ @edge@ @off@ @edge_end@ @on@)
vside @side@ 0 @side_level@
cload z 0 @load@
* a conductance to the starting rail, ramped on and off
vpulling pulling 0 pwl(0 0 @pull@ 0 @pull_on@ @siemens@ @release@ @siemens@ @released@ 0)
bpull z 0 i=v(pulling)*(v(z)-(@z_start@))
.control
tran 5p @stop@ 0 5p
@measure@
.endc
.end
