* hover-bus release charge of @cell@ at @corner@, Z held at @z_start@ V, A from @a_hold@ to @a_after@
@common@
vin @pin@ 0 pwl(0 @on@ @disable@ @on@ @disabled@ @off@)
vside a 0 pwl(0 @a_hold_level@ @move@ @a_hold_level@ @moved@ @a_after_level@)
vz z 0 @z_start@
* breakpoints at the fine step over the sequence
@pace@
.control
tran @step@ @stop@ 0 @coarse@
set untils = ( @untils@ )
let k = 1
foreach until $untils
  meas tran m_charge integ i(vz) from=@disable@ to=$until
  echo "q{$&k} = $&m_charge"
  let k = k + 1
end
destroy all
* steady current of the final state
alter @vin[pwl] = [ 0 @off@ 1n @off@ ]
alter @vside[pwl] = [ 0 @a_after_level@ 1n @a_after_level@ ]
op
let m_leak = i(vz)
echo "leak = $&m_leak"
.endc
.end
