* pn_xor2 with B low as a buffer: rising and falling delay, tt 0.40 V 25 C
.include ../common/models_tt.inc
.include ../common/cells.inc
.option abstol=1e-16 gmin=1e-16 reltol=1e-4
.temp 25
vpwr vpwr 0 0.4
va a 0 pwl(0 0 10u 0 11u 0.4 400u 0.4 401u 0)
* shaping stage, stage under test, ring-like load
x0 a 0 0 0 vpwr vpwr n0 pn_xor2
x1 n0 0 0 0 vpwr vpwr n1 pn_xor2
x2 n1 0 0 0 vpwr vpwr n2 pn_xor2
.control
tran 0.5u 800u
meas tran tplh trig v(n0) val=0.2 rise=1 targ v(n1) val=0.2 rise=1
meas tran tphl trig v(n0) val=0.2 fall=1 targ v(n1) val=0.2 fall=1
meas tran anf trig v(n0) val=0.2 rise=1 targ v(x1.an) val=0.2 fall=1
meas tran anr trig v(n0) val=0.2 fall=1 targ v(x1.an) val=0.2 rise=1
.endc
.end
