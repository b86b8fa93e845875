rc step through a subcircuit that is not defined
v1 in 0 pulse(0 1.8 100p 10p 10p 2n 4n)
x1 in out rc_stage
.control
tran 0.1p 300p
meas tran m_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
echo "delay = $&m_delay"
.endc
.end
