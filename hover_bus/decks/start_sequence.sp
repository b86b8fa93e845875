* a conductance to the starting rail, ramped on and off
vpulling pulling 0 pwl(0 0 @pull@ 0 @pull_on@ @siemens@ @release@ @siemens@ @released@ 0)
bpull z 0 i=v(pulling)*(v(z)-(@z_start@))
