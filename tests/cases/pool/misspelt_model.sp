nmos pull-down whose instance names a model that is not defined
.model nch nmos level=1 vto=0.5 kp=200u
v1 in 0 pulse(0 1.8 100p 10p 10p 2n 4n)
vdd vdd 0 1.8
r1 vdd out 10k
m1 out in 0 0 nhc w=1u l=0.15u
.control
tran 1p 300p
meas tran m_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
echo "delay = $&m_delay"
.endc
.end
