* Resistor-and-switch inverter for the characteriser's hand calculation: a 1 Mohm pull-up,
* a 100 kohm switch to ground that closes when A passes 0.2 V, 2 fF on Y and 1 fF on A
.subckt rc_inv A VGND VNB VPB VPWR Y
RUP VPWR Y 1meg
S1 Y VGND A VGND swpd
CINT Y VGND 2f
CG A VGND 1f
.model swpd sw vt=0.2 vh=0 ron=100k roff=1e15
.ends rc_inv
