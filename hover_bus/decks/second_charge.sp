* hover-bus second simulation, threshold charge of @cell@ pin @pin@ at @corner@
@common@
@sides@
@load@
* the pin sits on its starting rail through a closed switch until the current source takes over
vrail rail 0 0
srelease @pin@ rail release 0 swrelease
vrelease release 0 pwl(0 1 @opening@ 1 @opened@ 0)
.model swrelease sw vt=0.5 vh=0 ron=1 roff=1e15
idrive 0 @pin@ dc 0
.control
@edges@
.endc
.end
