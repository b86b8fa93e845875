* hover-bus playback drain current of @cell@ at @corner@, @side@
@models@
.temp @temp@
.option itl1=500 itl2=200 itl4=100
@cards@
@devices@
.control
set numdgt=12
op
@prints@
.endc
.end
