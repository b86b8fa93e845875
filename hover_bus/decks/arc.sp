* hover-bus arc @cell@ @pin@ to Z at @corner@
@common@
vin @pin@ 0 pulse(@from@ @to@ @start@ 10p 10p 1 2)
vside @side@ 0 @side_level@
cload z 0 1f
.control
set ramps = ( @ramps@ )
set loads = ( @loads@ )
set stops = ( @stops@ )
let k = 1
while k <= $#loads
  alter @vin[pulse] = [ @from@ @to@ @start@ $ramps[$&k] $ramps[$&k] 1 2 ]
  alter cload = $loads[$&k]
  tran 5p $stops[$&k] 0 5p
  @delay@
  echo "p{$&k}_delay = $&m_delay"
  echo "p{$&k}_transition = $&m_transition"
  destroy all
  let k = k + 1
end
.endc
.end
