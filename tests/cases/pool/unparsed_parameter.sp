rc step into a load given by an expression that does not parse
.param load={10f*}
v1 in 0 pulse(0 1.8 100p 10p 10p 2n 4n)
r1 in out 1k
c1 out 0 {load}
.control
tran 0.1p 300p
meas tran m_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
echo "delay = $&m_delay"
.endc
.end
