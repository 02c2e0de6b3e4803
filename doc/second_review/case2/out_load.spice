* cm_inv at out: 3 fF against 100 fF, and an 11-stage cm_inv ring read through it, tt 0.40 V 25 C
.include ../common/models_tt.inc
.include ../common/cells.inc
.option abstol=1e-16 gmin=1e-16 reltol=1e-4
.temp 25

* cm_inv scaled by k
.subckt cm_invk a vgnd vnb vpb vpwr y k=1
xn y a vgnd vnb sky130_fd_pr__nfet_01v8 w={0.42*k} l=0.15 ad={0.1218*k} as={0.1218*k} pd={1.42*k} ps={1.42*k}
xp y a vpwr vpb sky130_fd_pr__pfet_01v8 w={0.84*k} l=0.15 ad={0.2436*k} as={0.2436*k} pd={2.26*k} ps={2.26*k}
.ends

vpwr vpwr 0 0.4

* single stage, slow step so that the 100 fF edge completes
vs s 0 pwl(0 0 1u 0 1.001u 0.4 200u 0.4 200.001u 0)
xd1 s 0 0 vpwr vpwr d1 cm_inv
cd1 d1 0 3f
xd2 s 0 0 vpwr vpwr d2 cm_inv
cd2 d2 0 3f
xs3 d1 0 0 vpwr vpwr o3 cm_inv
co3 o3 0 3f
xs100 d2 0 0 vpwr vpwr o100 cm_inv
co100 o100 0 100f

* three identical rings, 3 fF per node, each read by a different driver
.subckt ring11 vpwr tap
x1 n11 0 0 vpwr vpwr n1 cm_inv
x2 n1 0 0 vpwr vpwr n2 cm_inv
x3 n2 0 0 vpwr vpwr n3 cm_inv
x4 n3 0 0 vpwr vpwr n4 cm_inv
x5 n4 0 0 vpwr vpwr n5 cm_inv
x6 n5 0 0 vpwr vpwr n6 cm_inv
x7 n6 0 0 vpwr vpwr n7 cm_inv
x8 n7 0 0 vpwr vpwr n8 cm_inv
x9 n8 0 0 vpwr vpwr n9 cm_inv
x10 n9 0 0 vpwr vpwr n10 cm_inv
x11 n10 0 0 vpwr vpwr n11 cm_inv
c1 n1 0 3f
c2 n2 0 3f
c3 n3 0 3f
c4 n4 0 3f
c5 n5 0 3f
c6 n6 0 3f
c7 n7 0 3f
c8 n8 0 3f
c9 n9 0 3f
c10 n10 0 3f
c11 n11 0 3f
vtap n11 tap 0
.ends
.ic v(xra.n1)=0 v(xra.n2)=0.4 v(xra.n3)=0 v(xra.n4)=0.4 v(xra.n5)=0 v(xra.n6)=0.4
.ic v(xrb.n1)=0 v(xrb.n2)=0.4 v(xrb.n3)=0 v(xrb.n4)=0.4 v(xrb.n5)=0 v(xrb.n6)=0.4
.ic v(xrc.n1)=0 v(xrc.n2)=0.4 v(xrc.n3)=0 v(xrc.n4)=0.4 v(xrc.n5)=0 v(xrc.n6)=0.4
xra vpwr ta ring11
xrb vpwr tb ring11
xrc vpwr tc ring11
* drive-1 at 3 fF, drive-1 at 100 fF, taper 1-4-16 at 100 fF
xoa ta 0 0 vpwr vpwr outa cm_inv
coa outa 0 3f
xob tb 0 0 vpwr vpwr outb cm_inv
cob outb 0 100f
xoc1 tc 0 0 vpwr vpwr c1 cm_invk k=1
xoc2 c1 0 0 vpwr vpwr c2 cm_invk k=4
xoc3 c2 0 0 vpwr vpwr outc cm_invk k=16
coc outc 0 100f

.control
tran 50n 700u
meas tran tpd3_f trig v(d1) val=0.2 fall=1 targ v(o3) val=0.2 rise=1
meas tran tpd3_r trig v(d1) val=0.2 rise=1 targ v(o3) val=0.2 fall=1
meas tran tpd100_f trig v(d2) val=0.2 fall=1 targ v(o100) val=0.2 rise=1
meas tran tpd100_r trig v(d2) val=0.2 rise=1 targ v(o100) val=0.2 fall=1
meas tran tr3 trig v(o3) val=0.08 rise=1 targ v(o3) val=0.32 rise=1
meas tran tr100 trig v(o100) val=0.08 rise=1 targ v(o100) val=0.32 rise=1
meas tran tf3 trig v(o3) val=0.32 fall=1 targ v(o3) val=0.08 fall=1
meas tran tf100 trig v(o100) val=0.32 fall=1 targ v(o100) val=0.08 fall=1
meas tran ob1 when v(outb)=0.2 rise=4
meas tran ob2 when v(outb)=0.2 rise=11
meas tran ta1 when v(ta)=0.2 rise=4
meas tran ta2 when v(ta)=0.2 rise=11
let ring_period = (ta2-ta1)/7
print ring_period
meas tran amin min v(outa) from=400u to=700u
meas tran amax max v(outa) from=400u to=700u
meas tran bmin min v(outb) from=400u to=700u
meas tran bmax max v(outb) from=400u to=700u
meas tran cmin min v(outc) from=400u to=700u
meas tran cmax max v(outc) from=400u to=700u
meas tran oa1 when v(outa)=0.2 rise=4
meas tran oa2 when v(outa)=0.2 rise=11
meas tran oc1 when v(outc)=0.2 rise=4
meas tran oc2 when v(outc)=0.2 rise=11
let outa_period = (oa2-oa1)/7
let outc_period = (oc2-oc1)/7
print outa_period outc_period
.endc
.end
