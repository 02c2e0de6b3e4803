* 11-stage pn_xor2 ring with en on B, period probe, tt 0.40 V 25 C
.include ../common/models_tt.inc
.include ../common/cells.inc
.option abstol=1e-16 gmin=1e-16 reltol=1e-4
.temp 25
vpwr vpwr 0 0.4
ven en 0 0.4
x1 n11 en 0 0 vpwr vpwr n1 pn_xor2
x2 n1 en 0 0 vpwr vpwr n2 pn_xor2
x3 n2 en 0 0 vpwr vpwr n3 pn_xor2
x4 n3 en 0 0 vpwr vpwr n4 pn_xor2
x5 n4 en 0 0 vpwr vpwr n5 pn_xor2
x6 n5 en 0 0 vpwr vpwr n6 pn_xor2
x7 n6 en 0 0 vpwr vpwr n7 pn_xor2
x8 n7 en 0 0 vpwr vpwr n8 pn_xor2
x9 n8 en 0 0 vpwr vpwr n9 pn_xor2
x10 n9 en 0 0 vpwr vpwr n10 pn_xor2
x11 n10 en 0 0 vpwr vpwr n11 pn_xor2
.ic v(n1)=0 v(n2)=0.4 v(n3)=0 v(n4)=0.4 v(n5)=0 v(n6)=0.4 v(n7)=0 v(n8)=0.4 v(n9)=0 v(n10)=0.4 v(n11)=0.4
.control
tran 1u 5m
meas tran t1 when v(n1)=0.2 rise=3
meas tran t2 when v(n1)=0.2 rise=5
let per = (t2-t1)/2
print per
meas tran tr trig v(n1) val=0.08 rise=3 targ v(n1) val=0.32 rise=3
meas tran tf trig v(n1) val=0.32 fall=3 targ v(n1) val=0.08 fall=3
.endc
.end
