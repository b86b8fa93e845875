* hover-bus DC current of @cell@ pin @pin@ at @corner@
@common@
@tolerances@
@sides@
vin @node@ 0 0
.control
dc vin 0 @vdd@ @increment@
let current = i(vin)
let volts = v(@node@)
let count = length(current)
echo "points = $&count"
let k = 0
while k < count
  let value = current[k]
  let level = volts[k]
  echo "i{$&k} = $&value"
  echo "v{$&k} = $&level"
  let k = k + 1
end
.endc
.end
