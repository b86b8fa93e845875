rc step with lines that ngspice reports and then carries on
* the unknown diode parameter and the nodeset on a missing node draw warnings, and the stop
* prints the same interruption lines as the second simulation decks
.model clamp d is=1e-14 bogus=1
.nodeset v(absent)=0
v1 in 0 pulse(0 1.8 100p 10p 10p 2n 4n)
r1 in out 1k
c1 out 0 10f
d1 0 out clamp
.control
stop when v(out) > 1.2
tran 0.1p 300p
resume
meas tran m_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
echo "delay = $&m_delay"
.endc
.end
