* the bus is held at its starting rail from the operating point and let go before the enable moves
vhold hold 0 @z_start@
shold @node@ hold holding 0 swhold
vholding holding 0 pwl(0 1 @release@ 1 @released@ 0)
.model swhold sw vt=0.5 vh=0 ron=1 roff=1e15
