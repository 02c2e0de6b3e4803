# mustick_pn_inv_1: pseudo-NMOS inverter, Y = !A
import hdl21 as h
from sky130_hdl21 import Sky130MosParams as Mos
from sky130_hdl21 import primitives as sky130

# sizes from the sizing sweep, see notes.md
PULL_DOWN_FINGER = Mos(w=0.5, l=0.35)
LOAD = Mos(w=0.55, l=0.2)


@h.module
class mustick_pn_inv_1:
    A = h.Input()
    VGND, VNB, VPB, VPWR = h.Inouts(4)
    Y = h.Output()

    # lvt pull-down, two fingers
    mn1 = sky130.NMOS_1p8V_LOW(PULL_DOWN_FINGER)(d=Y, g=A, s=VGND, b=VNB)
    mn2 = sky130.NMOS_1p8V_LOW(PULL_DOWN_FINGER)(d=Y, g=A, s=VGND, b=VNB)

    # load with its gate at ground
    mp = sky130.PMOS_1p8V_STD(LOAD)(d=Y, g=VGND, s=VPWR, b=VPB)
