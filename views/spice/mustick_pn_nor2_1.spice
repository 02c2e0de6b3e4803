* Generated from cells/mustick_pn_nor2_1/schematic.py by `python -m mustick.views.schematic` with Hdl21; do not edit.
.SUBCKT mustick_pn_nor2_1
+ A B VGND VNB VPB VPWR Y 

xmna
+ Y A VGND VNB 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='0.42' l='0.5' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnb
+ Y B VGND VNB 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='0.42' l='0.5' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmp
+ Y VGND VPWR VPB 
+ sky130_fd_pr__pfet_01v8
+ w='0.55' l='0.25' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

.ENDS
