* pseudo-NMOS NAND2 with the drawn devices of mustick_pn_nand2_1, schematic only, for the step test
.subckt pn_nand2 A B VGND VNB VPB VPWR Y
XNA Y A mid VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XNB mid B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XP Y VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
.ends
