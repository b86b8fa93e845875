* hover-bus threshold charge of @cell@ pin @pin@ at @corner@
@common@
vin @pin@ 0 pwl(0 @from@ @start@ @from@ @end@ @to@)
@sides@
@load@
.control
@points@
.endc
.end
