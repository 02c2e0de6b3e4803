* pn_xor2 static current by state, bank step against stopped rings, tt 0.40 V 25 C
.include ../common/models_tt.inc
.include ../common/cells.inc
.option abstol=1e-16 gmin=1e-16 reltol=1e-4
.temp 25

* XOR2 with a separate supply for each load
.subckt pn_xor2_split a b vgnd vnb vpb vpa vpbn vpy y
xna an a vgnd vnb sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xla an vgnd vpa vpb sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb bn b vgnd vnb sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xlb bn vgnd vpbn vpb sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 y a m1 vnb sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xn2 m1 b vgnd vnb sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xn3 y an m2 vnb sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xn4 m2 bn vgnd vnb sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xly y vgnd vpy vpb sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

vpwr vpwr 0 0.4
vhi hi 0 0.4

* one stage in each input state
.subckt probe a b vpwr y
vpa vpwr pa 0
vpbn vpwr pbn 0
vpy vpwr py 0
x1 a b 0 0 vpwr pa pbn py y pn_xor2_split
.ends
xs00 0 0 vpwr y00 probe
xs01 0 hi vpwr y01 probe
xs10 hi 0 vpwr y10 probe
xs11 hi hi vpwr y11 probe

* bank of 16 with A and B on chain_in, at each chain_in level
vbank0 vpwr vb0 0
vbank1 vpwr vb1 0
xbank0_0 0 0 0 0 vb0 vb0 yb0_0 pn_xor2
xbank0_1 0 0 0 0 vb0 vb0 yb0_1 pn_xor2
xbank0_2 0 0 0 0 vb0 vb0 yb0_2 pn_xor2
xbank0_3 0 0 0 0 vb0 vb0 yb0_3 pn_xor2
xbank0_4 0 0 0 0 vb0 vb0 yb0_4 pn_xor2
xbank0_5 0 0 0 0 vb0 vb0 yb0_5 pn_xor2
xbank0_6 0 0 0 0 vb0 vb0 yb0_6 pn_xor2
xbank0_7 0 0 0 0 vb0 vb0 yb0_7 pn_xor2
xbank0_8 0 0 0 0 vb0 vb0 yb0_8 pn_xor2
xbank0_9 0 0 0 0 vb0 vb0 yb0_9 pn_xor2
xbank0_10 0 0 0 0 vb0 vb0 yb0_10 pn_xor2
xbank0_11 0 0 0 0 vb0 vb0 yb0_11 pn_xor2
xbank0_12 0 0 0 0 vb0 vb0 yb0_12 pn_xor2
xbank0_13 0 0 0 0 vb0 vb0 yb0_13 pn_xor2
xbank0_14 0 0 0 0 vb0 vb0 yb0_14 pn_xor2
xbank0_15 0 0 0 0 vb0 vb0 yb0_15 pn_xor2
xbank1_0 hi hi 0 0 vb1 vb1 yb1_0 pn_xor2
xbank1_1 hi hi 0 0 vb1 vb1 yb1_1 pn_xor2
xbank1_2 hi hi 0 0 vb1 vb1 yb1_2 pn_xor2
xbank1_3 hi hi 0 0 vb1 vb1 yb1_3 pn_xor2
xbank1_4 hi hi 0 0 vb1 vb1 yb1_4 pn_xor2
xbank1_5 hi hi 0 0 vb1 vb1 yb1_5 pn_xor2
xbank1_6 hi hi 0 0 vb1 vb1 yb1_6 pn_xor2
xbank1_7 hi hi 0 0 vb1 vb1 yb1_7 pn_xor2
xbank1_8 hi hi 0 0 vb1 vb1 yb1_8 pn_xor2
xbank1_9 hi hi 0 0 vb1 vb1 yb1_9 pn_xor2
xbank1_10 hi hi 0 0 vb1 vb1 yb1_10 pn_xor2
xbank1_11 hi hi 0 0 vb1 vb1 yb1_11 pn_xor2
xbank1_12 hi hi 0 0 vb1 vb1 yb1_12 pn_xor2
xbank1_13 hi hi 0 0 vb1 vb1 yb1_13 pn_xor2
xbank1_14 hi hi 0 0 vb1 vb1 yb1_14 pn_xor2
xbank1_15 hi hi 0 0 vb1 vb1 yb1_15 pn_xor2

* stopped ring with B high and one cm_nand2 enable stage (en low)
vring vpwr vr 0
vnand vpwr vn 0
xen 0 r10 0 0 vn vn r0 cm_nand2
xr1 r0 hi 0 0 vr vr r1 pn_xor2
xr2 r1 hi 0 0 vr vr r2 pn_xor2
xr3 r2 hi 0 0 vr vr r3 pn_xor2
xr4 r3 hi 0 0 vr vr r4 pn_xor2
xr5 r4 hi 0 0 vr vr r5 pn_xor2
xr6 r5 hi 0 0 vr vr r6 pn_xor2
xr7 r6 hi 0 0 vr vr r7 pn_xor2
xr8 r7 hi 0 0 vr vr r8 pn_xor2
xr9 r8 hi 0 0 vr vr r9 pn_xor2
xr10 r9 hi 0 0 vr vr r10 pn_xor2

* stopped ring as planned, en on B low, resting with all 11 stages low
vplan vpwr vp 0
xp1 p11 0 0 0 vp vp p1 pn_xor2
xp2 p1 0 0 0 vp vp p2 pn_xor2
xp3 p2 0 0 0 vp vp p3 pn_xor2
xp4 p3 0 0 0 vp vp p4 pn_xor2
xp5 p4 0 0 0 vp vp p5 pn_xor2
xp6 p5 0 0 0 vp vp p6 pn_xor2
xp7 p6 0 0 0 vp vp p7 pn_xor2
xp8 p7 0 0 0 vp vp p8 pn_xor2
xp9 p8 0 0 0 vp vp p9 pn_xor2
xp10 p9 0 0 0 vp vp p10 pn_xor2
xp11 p10 0 0 0 vp vp p11 pn_xor2
.nodeset v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0 v(p5)=0 v(p6)=0 v(p7)=0 v(p8)=0 v(p9)=0 v(p10)=0 v(p11)=0

.control
op
let vdd = 0.4
echo "state  I_Ainv  I_Binv  I_out (pA)  Y (mV)"
let ia00 = i(v.xs00.vpa)*1e12
let ib00 = i(v.xs00.vpbn)*1e12
let iy00 = i(v.xs00.vpy)*1e12
let yv00 = v(y00)*1e3
echo "00 $&ia00 $&ib00 $&iy00 $&yv00"
let ia01 = i(v.xs01.vpa)*1e12
let ib01 = i(v.xs01.vpbn)*1e12
let iy01 = i(v.xs01.vpy)*1e12
let yv01 = v(y01)*1e3
echo "01 $&ia01 $&ib01 $&iy01 $&yv01"
let ia10 = i(v.xs10.vpa)*1e12
let ib10 = i(v.xs10.vpbn)*1e12
let iy10 = i(v.xs10.vpy)*1e12
let yv10 = v(y10)*1e3
echo "10 $&ia10 $&ib10 $&iy10 $&yv10"
let ia11 = i(v.xs11.vpa)*1e12
let ib11 = i(v.xs11.vpbn)*1e12
let iy11 = i(v.xs11.vpy)*1e12
let yv11 = v(y11)*1e3
echo "11 $&ia11 $&ib11 $&iy11 $&yv11"
let b0 = i(vbank0)*1e12
let b1 = i(vbank1)*1e12
let step = b1 - b0
let step16 = step/16
let step32 = step/32
echo "bank chain_in=0 $&b0 pA, chain_in=1 $&b1 pA, step $&step pA, step/16 $&step16, step/32 $&step32 (pA)"
let ir = i(vring)*1e12
let inand = i(vnand)*1e12
echo "stopped ring (B high, en low): XOR2 stages $&ir pA, NAND2 $&inand pA"
let ip = i(vplan)*1e12
echo "stopped ring as planned (en on B low, all 11 low): $&ip pA"
let pl_plan = 11*step16
let pl_fix_plan = 11*step32
let pl_ring = 5*step16
let pl_fix_ring = 20*step32
echo "add-back, en on B: plan method 11 x step/16 = $&pl_plan pA, 11 x step/32 = $&pl_fix_plan pA"
echo "add-back, B high: plan method 5 x step/16 = $&pl_ring pA, (5 x 3 + 5) x step/32 = $&pl_fix_ring pA"
print v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10)
.endc
.end
