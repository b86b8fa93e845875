* hover-bus vsat playback at L 0.5 um, W 10 um, vgs 1.8 V, vds 1.8 V
.include "@cards@"
vg g 0 1.8
vplain dplain 0 1.8
vmicrons dmicrons 0 1.8
vdefault ddefault 0 1.8
vmetres dmetres 0 1.8
vfaster dfaster 0 1.8
mplain dplain g 0 0 vsat_plain l=0.5u w=10u
mmicrons dmicrons g 0 0 vsat_microns l=0.5u w=10u
mdefault ddefault g 0 0 vsat_default l=0.5u w=10u
mmetres dmetres g 0 0 vsat_metres l=0.5u w=10u
mfaster dfaster g 0 0 vsat_faster l=0.5u w=10u
.control
op
let plain = -i(vplain)
echo "plain = $&plain"
foreach card microns default metres faster
  let ratio = i(v$card) / i(vplain) - 1
  echo "$card = $&ratio"
end
.endc
.end
