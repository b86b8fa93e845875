* hover-bus arc @cell@ @pin@ to Z at @corner@
@common@
vin @pin@ 0 pulse(@from@ @to@ @start@ 10p 10p 1 2)
vside @side@ 0 @side_level@
cload z 0 1f
.control
@points@
.endc
.end
