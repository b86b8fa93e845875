* hover-bus second simulation, threshold charge of @cell@ pin @pin@ at @corner@
@common@
@sides@
@load@
* the pin sits on its starting rail through a closed switch until the current source takes over
vrail rail 0 0
srelease @pin@ rail release 0 swrelease
vrelease release 0 pwl(0 1 @opening@ 1 @opened@ 0)
.model swrelease sw vt=0.5 vh=0 ron=1 roff=1e15
idrive 0 @pin@ dc 0
.control
set rails = ( @rails@ )
set drives = ( @drives@ )
set thresholds = ( @thresholds@ )
set beyonds = ( @beyonds@ )
let e = 1
foreach edge rise fall
  alter vrail dc = $rails[$&e]
  alter idrive dc = $drives[$&e]
  * a pin that reaches only gates has no clamp, so the run stops past the threshold
  if e = 1
    stop when v(@pin@) > $beyonds[$&e]
  else
    stop when v(@pin@) < $beyonds[$&e]
  end
  tran @step@ @stop@ 0 @step@
  meas tran m_cross when v(@pin@)=$thresholds[$&e] $edge=1
  let m_elapsed = m_cross - @start@
  echo "{$edge}_elapsed = $&m_elapsed"
  destroy all
  * the breakpoint is deleted, or the next edge would stop at its first step
  delete all
  let e = e + 1
end
.endc
.end
