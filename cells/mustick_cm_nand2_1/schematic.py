# mustick_cm_nand2_1: static CMOS 2-input NAND, Y = !(A & B)
import hdl21 as h
from sky130_hdl21 import Sky130MosParams as Mos
from sky130_hdl21 import primitives as sky130

# sizes from the sizing sweep, see notes.md
PULL_DOWN = Mos(w=0.5, l=0.35)
PULL_UP = Mos(w=0.675, l=0.175)


@h.module
class mustick_cm_nand2_1:
    A, B = h.Inputs(2)
    VGND, VNB, VPB, VPWR = h.Inouts(4)
    Y = h.Output()
    mid = h.Signal()

    # series pull-down, A at the output
    mna = sky130.NMOS_1p8V_LOW(PULL_DOWN)(d=Y, g=A, s=mid, b=VNB)
    mnb = sky130.NMOS_1p8V_LOW(PULL_DOWN)(d=mid, g=B, s=VGND, b=VNB)

    # parallel pull-up
    mpa = sky130.PMOS_1p8V_STD(PULL_UP)(d=Y, g=A, s=VPWR, b=VPB)
    mpb = sky130.PMOS_1p8V_STD(PULL_UP)(d=Y, g=B, s=VPWR, b=VPB)
