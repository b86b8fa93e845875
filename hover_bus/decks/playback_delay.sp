* hover-bus playback delay of @cell@ A to Z at @corner@, @side@
@common@
@cards@
@copy@
vin a 0 pwl(@wave@)
vside @enable@ 0 @enable_level@
cload z 0 @load@
.control
set numdgt=12
tran 1p @stop@ 0 1p
@meas@
@prints@
.endc
.end
