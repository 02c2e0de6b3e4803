* pn_xor2 rings stopped at four phases: en on B (plan) against B high with a cm_nand2 enable (fix)
.include ../common/models_tt.inc
.include ../common/cells.inc
.option abstol=1e-16 gmin=1e-16 reltol=1e-4
.temp 25
vpwr vpwr 0 0.4
vhi hi 0 0.4
ven0 en0 0 pwl(0 0.4 2.000000e-03 0.4 2.001000e-03 0)
xp0_1 p0_11 en0 0 0 vpwr vpwr p0_1 pn_xor2
xp0_2 p0_1 en0 0 0 vpwr vpwr p0_2 pn_xor2
xp0_3 p0_2 en0 0 0 vpwr vpwr p0_3 pn_xor2
xp0_4 p0_3 en0 0 0 vpwr vpwr p0_4 pn_xor2
xp0_5 p0_4 en0 0 0 vpwr vpwr p0_5 pn_xor2
xp0_6 p0_5 en0 0 0 vpwr vpwr p0_6 pn_xor2
xp0_7 p0_6 en0 0 0 vpwr vpwr p0_7 pn_xor2
xp0_8 p0_7 en0 0 0 vpwr vpwr p0_8 pn_xor2
xp0_9 p0_8 en0 0 0 vpwr vpwr p0_9 pn_xor2
xp0_10 p0_9 en0 0 0 vpwr vpwr p0_10 pn_xor2
xp0_11 p0_10 en0 0 0 vpwr vpwr p0_11 pn_xor2
xf0_0 en0 f0_10 0 0 vpwr vpwr f0_0 cm_nand2
xf0_1 f0_0 hi 0 0 vpwr vpwr f0_1 pn_xor2
xf0_2 f0_1 hi 0 0 vpwr vpwr f0_2 pn_xor2
xf0_3 f0_2 hi 0 0 vpwr vpwr f0_3 pn_xor2
xf0_4 f0_3 hi 0 0 vpwr vpwr f0_4 pn_xor2
xf0_5 f0_4 hi 0 0 vpwr vpwr f0_5 pn_xor2
xf0_6 f0_5 hi 0 0 vpwr vpwr f0_6 pn_xor2
xf0_7 f0_6 hi 0 0 vpwr vpwr f0_7 pn_xor2
xf0_8 f0_7 hi 0 0 vpwr vpwr f0_8 pn_xor2
xf0_9 f0_8 hi 0 0 vpwr vpwr f0_9 pn_xor2
xf0_10 f0_9 hi 0 0 vpwr vpwr f0_10 pn_xor2
ven1 en1 0 pwl(0 0.4 2.132750e-03 0.4 2.133750e-03 0)
xp1_1 p1_11 en1 0 0 vpwr vpwr p1_1 pn_xor2
xp1_2 p1_1 en1 0 0 vpwr vpwr p1_2 pn_xor2
xp1_3 p1_2 en1 0 0 vpwr vpwr p1_3 pn_xor2
xp1_4 p1_3 en1 0 0 vpwr vpwr p1_4 pn_xor2
xp1_5 p1_4 en1 0 0 vpwr vpwr p1_5 pn_xor2
xp1_6 p1_5 en1 0 0 vpwr vpwr p1_6 pn_xor2
xp1_7 p1_6 en1 0 0 vpwr vpwr p1_7 pn_xor2
xp1_8 p1_7 en1 0 0 vpwr vpwr p1_8 pn_xor2
xp1_9 p1_8 en1 0 0 vpwr vpwr p1_9 pn_xor2
xp1_10 p1_9 en1 0 0 vpwr vpwr p1_10 pn_xor2
xp1_11 p1_10 en1 0 0 vpwr vpwr p1_11 pn_xor2
xf1_0 en1 f1_10 0 0 vpwr vpwr f1_0 cm_nand2
xf1_1 f1_0 hi 0 0 vpwr vpwr f1_1 pn_xor2
xf1_2 f1_1 hi 0 0 vpwr vpwr f1_2 pn_xor2
xf1_3 f1_2 hi 0 0 vpwr vpwr f1_3 pn_xor2
xf1_4 f1_3 hi 0 0 vpwr vpwr f1_4 pn_xor2
xf1_5 f1_4 hi 0 0 vpwr vpwr f1_5 pn_xor2
xf1_6 f1_5 hi 0 0 vpwr vpwr f1_6 pn_xor2
xf1_7 f1_6 hi 0 0 vpwr vpwr f1_7 pn_xor2
xf1_8 f1_7 hi 0 0 vpwr vpwr f1_8 pn_xor2
xf1_9 f1_8 hi 0 0 vpwr vpwr f1_9 pn_xor2
xf1_10 f1_9 hi 0 0 vpwr vpwr f1_10 pn_xor2
ven2 en2 0 pwl(0 0.4 2.265500e-03 0.4 2.266500e-03 0)
xp2_1 p2_11 en2 0 0 vpwr vpwr p2_1 pn_xor2
xp2_2 p2_1 en2 0 0 vpwr vpwr p2_2 pn_xor2
xp2_3 p2_2 en2 0 0 vpwr vpwr p2_3 pn_xor2
xp2_4 p2_3 en2 0 0 vpwr vpwr p2_4 pn_xor2
xp2_5 p2_4 en2 0 0 vpwr vpwr p2_5 pn_xor2
xp2_6 p2_5 en2 0 0 vpwr vpwr p2_6 pn_xor2
xp2_7 p2_6 en2 0 0 vpwr vpwr p2_7 pn_xor2
xp2_8 p2_7 en2 0 0 vpwr vpwr p2_8 pn_xor2
xp2_9 p2_8 en2 0 0 vpwr vpwr p2_9 pn_xor2
xp2_10 p2_9 en2 0 0 vpwr vpwr p2_10 pn_xor2
xp2_11 p2_10 en2 0 0 vpwr vpwr p2_11 pn_xor2
xf2_0 en2 f2_10 0 0 vpwr vpwr f2_0 cm_nand2
xf2_1 f2_0 hi 0 0 vpwr vpwr f2_1 pn_xor2
xf2_2 f2_1 hi 0 0 vpwr vpwr f2_2 pn_xor2
xf2_3 f2_2 hi 0 0 vpwr vpwr f2_3 pn_xor2
xf2_4 f2_3 hi 0 0 vpwr vpwr f2_4 pn_xor2
xf2_5 f2_4 hi 0 0 vpwr vpwr f2_5 pn_xor2
xf2_6 f2_5 hi 0 0 vpwr vpwr f2_6 pn_xor2
xf2_7 f2_6 hi 0 0 vpwr vpwr f2_7 pn_xor2
xf2_8 f2_7 hi 0 0 vpwr vpwr f2_8 pn_xor2
xf2_9 f2_8 hi 0 0 vpwr vpwr f2_9 pn_xor2
xf2_10 f2_9 hi 0 0 vpwr vpwr f2_10 pn_xor2
ven3 en3 0 pwl(0 0.4 2.398250e-03 0.4 2.399250e-03 0)
xp3_1 p3_11 en3 0 0 vpwr vpwr p3_1 pn_xor2
xp3_2 p3_1 en3 0 0 vpwr vpwr p3_2 pn_xor2
xp3_3 p3_2 en3 0 0 vpwr vpwr p3_3 pn_xor2
xp3_4 p3_3 en3 0 0 vpwr vpwr p3_4 pn_xor2
xp3_5 p3_4 en3 0 0 vpwr vpwr p3_5 pn_xor2
xp3_6 p3_5 en3 0 0 vpwr vpwr p3_6 pn_xor2
xp3_7 p3_6 en3 0 0 vpwr vpwr p3_7 pn_xor2
xp3_8 p3_7 en3 0 0 vpwr vpwr p3_8 pn_xor2
xp3_9 p3_8 en3 0 0 vpwr vpwr p3_9 pn_xor2
xp3_10 p3_9 en3 0 0 vpwr vpwr p3_10 pn_xor2
xp3_11 p3_10 en3 0 0 vpwr vpwr p3_11 pn_xor2
xf3_0 en3 f3_10 0 0 vpwr vpwr f3_0 cm_nand2
xf3_1 f3_0 hi 0 0 vpwr vpwr f3_1 pn_xor2
xf3_2 f3_1 hi 0 0 vpwr vpwr f3_2 pn_xor2
xf3_3 f3_2 hi 0 0 vpwr vpwr f3_3 pn_xor2
xf3_4 f3_3 hi 0 0 vpwr vpwr f3_4 pn_xor2
xf3_5 f3_4 hi 0 0 vpwr vpwr f3_5 pn_xor2
xf3_6 f3_5 hi 0 0 vpwr vpwr f3_6 pn_xor2
xf3_7 f3_6 hi 0 0 vpwr vpwr f3_7 pn_xor2
xf3_8 f3_7 hi 0 0 vpwr vpwr f3_8 pn_xor2
xf3_9 f3_8 hi 0 0 vpwr vpwr f3_9 pn_xor2
xf3_10 f3_9 hi 0 0 vpwr vpwr f3_10 pn_xor2
.ic v(p0_1)=0 v(p0_2)=0.4 v(p0_3)=0 v(p0_4)=0.4 v(p0_5)=0 v(p0_6)=0.4 v(p0_7)=0 v(p0_8)=0.4
.ic v(p0_9)=0 v(p0_10)=0.4 v(p0_11)=0.4 v(f0_0)=0.4 v(f0_1)=0 v(f0_2)=0.4 v(f0_3)=0 v(f0_4)=0.4
.ic v(f0_5)=0 v(f0_6)=0.4 v(f0_7)=0 v(f0_8)=0.4 v(f0_9)=0 v(f0_10)=0.4 v(p1_1)=0 v(p1_2)=0.4
.ic v(p1_3)=0 v(p1_4)=0.4 v(p1_5)=0 v(p1_6)=0.4 v(p1_7)=0 v(p1_8)=0.4 v(p1_9)=0 v(p1_10)=0.4
.ic v(p1_11)=0.4 v(f1_0)=0.4 v(f1_1)=0 v(f1_2)=0.4 v(f1_3)=0 v(f1_4)=0.4 v(f1_5)=0 v(f1_6)=0.4
.ic v(f1_7)=0 v(f1_8)=0.4 v(f1_9)=0 v(f1_10)=0.4 v(p2_1)=0 v(p2_2)=0.4 v(p2_3)=0 v(p2_4)=0.4
.ic v(p2_5)=0 v(p2_6)=0.4 v(p2_7)=0 v(p2_8)=0.4 v(p2_9)=0 v(p2_10)=0.4 v(p2_11)=0.4 v(f2_0)=0.4
.ic v(f2_1)=0 v(f2_2)=0.4 v(f2_3)=0 v(f2_4)=0.4 v(f2_5)=0 v(f2_6)=0.4 v(f2_7)=0 v(f2_8)=0.4
.ic v(f2_9)=0 v(f2_10)=0.4 v(p3_1)=0 v(p3_2)=0.4 v(p3_3)=0 v(p3_4)=0.4 v(p3_5)=0 v(p3_6)=0.4
.ic v(p3_7)=0 v(p3_8)=0.4 v(p3_9)=0 v(p3_10)=0.4 v(p3_11)=0.4 v(f3_0)=0.4 v(f3_1)=0 v(f3_2)=0.4
.ic v(f3_3)=0 v(f3_4)=0.4 v(f3_5)=0 v(f3_6)=0.4 v(f3_7)=0 v(f3_8)=0.4 v(f3_9)=0 v(f3_10)=0.4
.control
tran 2u 7m
set wr_singlescale
set wr_vecnames
wrdata rings_stop.dat v(p0_1) v(p0_2) v(p0_3) v(p0_4) v(p0_5) v(p0_6) v(p0_7) v(p0_8) v(p0_9) v(p0_10) v(p0_11) v(p1_1) v(p1_2) v(p1_3) v(p1_4) v(p1_5) v(p1_6) v(p1_7) v(p1_8) v(p1_9) v(p1_10) v(p1_11) v(p2_1) v(p2_2) v(p2_3) v(p2_4) v(p2_5) v(p2_6) v(p2_7) v(p2_8) v(p2_9) v(p2_10) v(p2_11) v(p3_1) v(p3_2) v(p3_3) v(p3_4) v(p3_5) v(p3_6) v(p3_7) v(p3_8) v(p3_9) v(p3_10) v(p3_11) v(f0_0) v(f0_1) v(f0_2) v(f0_3) v(f0_4) v(f0_5) v(f0_6) v(f0_7) v(f0_8) v(f0_9) v(f0_10) v(f1_0) v(f1_1) v(f1_2) v(f1_3) v(f1_4) v(f1_5) v(f1_6) v(f1_7) v(f1_8) v(f1_9) v(f1_10) v(f2_0) v(f2_1) v(f2_2) v(f2_3) v(f2_4) v(f2_5) v(f2_6) v(f2_7) v(f2_8) v(f2_9) v(f2_10) v(f3_0) v(f3_1) v(f3_2) v(f3_3) v(f3_4) v(f3_5) v(f3_6) v(f3_7) v(f3_8) v(f3_9) v(f3_10)
.endc
.end
