* hover-bus enable arc @cell@ @pin@ to Z at @corner@ from a short pull
@common@
vin @pin@ 0 pulse(@from@ @to@ @start@ 10p 10p 1 2)
vside @side@ 0 @side_level@
cload z 0 1f
* the switch is open at the operating point, so Z and the stack nodes start at the disabled cell's leakage balance
vhold zhold 0 @z_start@
shold z zhold holding 0 swhold
vholding holding 0 pwl(0 0 @pull@ 0 @pulled@ 1 @release@ 1 @released@ 0)
.model swhold sw vt=0.5 vh=0 ron=1 roff=1e15
.control
@points@
.endc
.end
