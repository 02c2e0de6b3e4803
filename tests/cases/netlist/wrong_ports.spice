* hand_inv with VPB and VPWR swapped in the port order
.subckt hand_inv A VGND VNB VPWR VPB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1134 pd=1.38 as=0.1134 ps=1.38 w=0.42 l=0.35
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1823 pd=1.89 as=0.1823 ps=1.89 w=0.675 l=0.15
C0 A VGND 0.05f
C1 A VNB 0.1f
C2 A VPWR 0.05f
C3 A Y 0.05f
C4 Y VGND 0.1f
C5 Y VNB 0.1f
C6 Y VPWR 0.15f
C7 VGND VNB 0.3f
.ends hand_inv
