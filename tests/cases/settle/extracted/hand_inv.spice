* hand-written static CMOS inverter in the kit's port order, with two wiring capacitors
.subckt hand_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
C0 Y VGND 0.3f
C1 A Y 0.1f
.ends hand_inv
