* static CMOS inverter with the drawn devices of mustick_cm_inv_1, schematic only, for the step test
.subckt cm_inv A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
.ends
