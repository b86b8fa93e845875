* hover-bus disable arc @cell@ @pin@ to Z at @corner@
@common@
vin @pin@ 0 pulse(@from@ @to@ @start@ 10p 10p 1 2)
vside @side@ 0 @side_level@
* ideal source 10% of the swing away from the rail that the driver holds
vforce z 0 @z_force@
.control
@points@
.endc
.end
