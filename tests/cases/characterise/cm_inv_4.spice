* static CMOS inverter with the drawn devices of mustick_cm_inv_4, schematic only, for the step test
.subckt cm_inv_4 A VGND VNB VPB VPWR Y
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XN3 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XN4 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XP4 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
.ends
