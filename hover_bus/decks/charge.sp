* hover-bus threshold charge of @cell@ pin @pin@ at @corner@
@common@
vin @pin@ 0 pwl(0 @low@ @start@ @low@ @end@ @high@)
@sides@
@load@
.control
set firsts = ( @low@ @high@ )
set lasts = ( @high@ @low@ )
set untils = ( @untils@ )
let e = 1
foreach edge rise fall
  alter @vin[pwl] = [ 0 $firsts[$&e] @start@ $firsts[$&e] @end@ $lasts[$&e] ]
  tran @step@ @stop@ 0 @step@
  let step = 1
  foreach until $untils
    meas tran m_charge integ i(vin) from=@start@ to=$until
    echo "{$edge}_q{$&step} = $&m_charge"
    let step = step + 1
  end
  destroy all
  let e = e + 1
end
.endc
.end
