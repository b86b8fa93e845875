rc stage released by a switch whose model name is misspelt, as in the enable deck's hold
v1 in 0 pulse(0 1.8 100p 10p 10p 2n 4n)
r1 in out 1k
c1 out 0 10f
vhold hold 0 0
shold out hold holding 0 swhodl
vholding holding 0 pwl(0 1 50p 1 51p 0)
.model swhold sw vt=0.5 vh=0 ron=1 roff=1e15
.control
tran 1p 300p
meas tran m_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
echo "delay = $&m_delay"
.endc
.end
