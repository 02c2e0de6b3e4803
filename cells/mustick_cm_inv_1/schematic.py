# mustick_cm_inv_1: static CMOS inverter, Y = !A
import hdl21 as h
from sky130_hdl21 import Sky130MosParams as Mos
from sky130_hdl21 import primitives as sky130

# sizes from the sizing sweep, see notes.md
PULL_DOWN = Mos(w=0.42, l=0.5)
PULL_UP = Mos(w=0.675, l=0.15)


@h.module
class mustick_cm_inv_1:
    A = h.Input()
    VGND, VNB, VPB, VPWR = h.Inouts(4)
    Y = h.Output()

    mn = sky130.NMOS_1p8V_LOW(PULL_DOWN)(d=Y, g=A, s=VGND, b=VNB)

    mp = sky130.PMOS_1p8V_STD(PULL_UP)(d=Y, g=A, s=VPWR, b=VPB)
