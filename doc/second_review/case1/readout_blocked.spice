* cm_inv ring with its first readout gate blocked: energy per cycle of ring and readout, tt 0.40 V 25 C
.include ../common/models_tt.inc
.include ../common/cells.inc
.option abstol=1e-16 gmin=1e-16 reltol=1e-4
.temp 25
vpwr vpwr 0 0.4
ven en 0 pwl(0 0.4 800u 0.4 801u 0)

* ring of one cm_nand2 enable stage and ten cm_inv, 3 fF per node, readout of 10 cm_nand2 with other input high
.subckt ringread en vpwr tap blk cw=3f cout=3f
vr vpwr vr 0
vq vpwr vq 0
x0 en n10 0 0 vr vr n0 cm_nand2
c0 n0 0 3f
x1 n0 0 0 vr vr n1 cm_inv
c1 n1 0 3f
x2 n1 0 0 vr vr n2 cm_inv
c2 n2 0 3f
x3 n2 0 0 vr vr n3 cm_inv
c3 n3 0 3f
x4 n3 0 0 vr vr n4 cm_inv
c4 n4 0 3f
x5 n4 0 0 vr vr n5 cm_inv
c5 n5 0 3f
x6 n5 0 0 vr vr n6 cm_inv
c6 n6 0 3f
x7 n6 0 0 vr vr n7 cm_inv
c7 n7 0 3f
x8 n7 0 0 vr vr n8 cm_inv
c8 n8 0 3f
x9 n8 0 0 vr vr n9 cm_inv
c9 n9 0 3f
x10 n9 0 0 vr vr n10 cm_inv
c10 n10 0 3f
vtap n10 tap 0
xq1 n10 blk 0 0 vq vq q1 cm_nand2
cq1 q1 0 {cw}
xq2 q1 vq 0 0 vq vq q2 cm_nand2
cq2 q2 0 {cw}
xq3 q2 vq 0 0 vq vq q3 cm_nand2
cq3 q3 0 {cw}
xq4 q3 vq 0 0 vq vq q4 cm_nand2
cq4 q4 0 {cw}
xq5 q4 vq 0 0 vq vq q5 cm_nand2
cq5 q5 0 {cw}
xq6 q5 vq 0 0 vq vq q6 cm_nand2
cq6 q6 0 {cw}
xq7 q6 vq 0 0 vq vq q7 cm_nand2
cq7 q7 0 {cw}
xq8 q7 vq 0 0 vq vq q8 cm_nand2
cq8 q8 0 {cw}
xq9 q8 vq 0 0 vq vq q9 cm_nand2
cq9 q9 0 {cw}
xq10 q9 vq 0 0 vq vq q10 cm_nand2
cq10 q10 0 {cout}
.ends
xa en vpwr ta 0 ringread cw=3f cout=3f
.ic v(xa.n1)=0 v(xa.n2)=0.4 v(xa.n3)=0 v(xa.n4)=0.4
.control
tran 50n 1000u
meas tran ta1 when v(ta)=0.2 rise=4
meas tran ta2 when v(ta)=0.2 rise=10
let pera = (ta2-ta1)/6
meas tran qra integ i(v.xa.vr) from=ta1 to=ta2
meas tran qqa integ i(v.xa.vq) from=ta1 to=ta2
let era = 0.4*qra/6*1e15
let eqa = 0.4*qqa/6*1e15
let sha = eqa/era
meas tran sra avg i(v.xa.vr) from=900u to=1000u
meas tran sqa avg i(v.xa.vq) from=900u to=1000u
meas tran loa min v(xa.q10) from=400u to=800u
meas tran hia max v(xa.q10) from=400u to=800u
echo "a: period $&pera s, ring $&era fJ/cycle, readout $&eqa fJ/cycle, readout/ring $&sha, stopped I ring $&sra readout $&sqa A, out swing $&loa to $&hia V"
let ema = 0.4*((qra+qqa)/6 - (sra+sqa)*pera)*1e15
let eda = 0.4*(qra/6 - sra*pera)*1e15
let exa = ema/eda
echo "a: (running - stopped) on one supply $&ema fJ/cycle, ring alone $&eda fJ/cycle, ratio $&exa"
.endc
.end
