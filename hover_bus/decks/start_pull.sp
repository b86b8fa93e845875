* the switch is open at the operating point, so Z and the stack nodes start at the disabled cell's leakage balance
vhold zhold 0 @z_start@
shold z zhold holding 0 swhold
vholding holding 0 pwl(0 0 @pull@ 0 @pulled@ 1 @release@ 1 @released@ 0)
.model swhold sw vt=0.5 vh=0 ron=1 roff=1e15
