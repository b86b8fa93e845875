* hover-bus quasi-static charge of @cell@ pin @pin@ at @corner@ from @start@
@common@
@tolerances@
@sides@
vin @node@ 0 pwl(@source@)
@initial@
.control
set firsts = ( @low@ @high@ )
set lasts = ( @high@ @low@ )
set ends = ( @ends@ )
set steps = ( @steps@ )
set stops = ( @stops@ )
set untils = ( @untils@ )
let e = 1
foreach edge rise fall
  let k = 1
  let u = 1
  while k <= $#ends
    alter @vin[pwl] = [ @wave@ ]
    tran $steps[$&k] $stops[$&k] 0 $steps[$&k]
    @probes@
    let tenth = 1
    while tenth <= @tenths@
      meas tran m_charge integ i(vin) from=@begin@ to=$untils[$&u]
      echo "{$edge}_r{$&k}_q{$&tenth} = $&m_charge"
      let tenth = tenth + 1
      let u = u + 1
    end
    destroy all
    let k = k + 1
  end
  let e = e + 1
end
.endc
.end
