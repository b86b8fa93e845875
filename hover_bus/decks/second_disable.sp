* hover-bus second simulation, disable arc of @cell@ @pin@ to Z at @corner@
@common@
ven @pin@ 0 pwl(0 @from@ @start@ @from@ @end@ @to@)
vside a 0 @a_level@
* Z is held off the driven rail by an ideal source, read through a 0 V ammeter
vammeter z held 0
vheld held 0 @held@
.control
tran @step@ @stop@ @window@ @max_step@
linearize v(@pin@) i(vammeter)
let samples = length(time)
let first = time[0]
echo "samples = $&samples"
echo "first = $&first"
let k = 0
while k < samples
  let current = i(vammeter)[k]
  let input = v(@pin@)[k]
  echo "i$&k = $&current"
  echo "v$&k = $&input"
  let k = k + 1
end
.endc
.end
