current source into a load that always sinks more than it gets
* b1 sinks at least 2 mA against the 1 mA of i1, and no operating point exists
.option itl1=5 itl2=5 itl4=3
i1 0 a 1m
b1 a 0 i = 2m + 1m*v(a)*v(a)
r1 a 0 1e12
.op
.control
run
echo "v_a = $&v(a)"
.endc
.end
