* hover-bus bus of one enabled @cell@ and @count@ @note@ at @corner@, @pin@ to Z from @start@
@common@
vin @pin@ 0 @source@
vside a 0 @side_level@
cload z 0 1f
* stand-ins of the disabled drivers
@branches@
@circuit@
.control
set ramps = ( @ramps@ )
set ramp_ends = ( @ramp_ends@ )
set loads = ( @loads@ )
set stops = ( @stops@ )
let k = 1
while k <= $#loads
  alter @vin[@shape@] = [ @wave@ ]
  alter cload = $loads[$&k]
  tran 5p $stops[$&k] 0 5p
  @delay@
  meas tran m_initial find v(z) at=0
  meas tran m_release find v(z) at=@release@
  echo "p{$&k}_delay = $&m_delay"
  echo "p{$&k}_transition = $&m_transition"
  echo "p{$&k}_initial = $&m_initial"
  echo "p{$&k}_release = $&m_release"
  destroy all
  let k = k + 1
end
.endc
.end
