# mustick_pn_nor2_1: pseudo-NMOS 2-input NOR, Y = !(A | B)
import hdl21 as h
from sky130_hdl21 import Sky130MosParams as Mos
from sky130_hdl21 import primitives as sky130

# sizes from the sizing sweep, see notes.md
PULL_DOWN = Mos(w=0.42, l=0.5)
LOAD = Mos(w=0.55, l=0.25)


@h.module
class mustick_pn_nor2_1:
    A, B = h.Inputs(2)
    VGND, VNB, VPB, VPWR = h.Inouts(4)
    Y = h.Output()

    # parallel lvt pull-down
    mna = sky130.NMOS_1p8V_LOW(PULL_DOWN)(d=Y, g=A, s=VGND, b=VNB)
    mnb = sky130.NMOS_1p8V_LOW(PULL_DOWN)(d=Y, g=B, s=VGND, b=VNB)

    # load with its gate at ground
    mp = sky130.PMOS_1p8V_STD(LOAD)(d=Y, g=VGND, s=VPWR, b=VPB)
