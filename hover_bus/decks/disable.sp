* hover-bus disable arc @cell@ @pin@ to Z at @corner@
@common@
vin @pin@ 0 pulse(@from@ @to@ @start@ 10p 10p 1 2)
vside a 0 @side_level@
* ideal source 10% of the swing away from the rail that the driver holds
vforce z 0 @z_force@
.control
set ramps = ( @ramps@ )
set stops = ( @stops@ )
let k = 1
while k <= $#ramps
  alter @vin[pulse] = [ @from@ @to@ @start@ $ramps[$&k] $ramps[$&k] 1 2 ]
  tran 5p $stops[$&k] 0 5p
  meas tran m_input when v(@pin@)=@threshold@ @edge@=1
  meas tran m_before find i(vforce) at=@start@
  let m_tenth = 0.1 * m_before
  meas tran m_released when i(vforce)=$&m_tenth td=@start@ cross=1
  let m_delay = m_released - m_input
  echo "p{$&k}_delay = $&m_delay"
  echo "p{$&k}_before = $&m_before"
  destroy all
  let k = k + 1
end
.endc
.end
