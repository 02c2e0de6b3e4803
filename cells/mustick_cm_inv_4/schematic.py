# mustick_cm_inv_4: static CMOS inverter of the out taper, Y = !A
import hdl21 as h
from sky130_hdl21 import Sky130MosParams as Mos
from sky130_hdl21 import primitives as sky130

# sizes from the sizing sweep, see notes.md
FINGERS = 4
PULL_DOWN_FINGER = Mos(w=0.42, l=0.35)
PULL_UP_FINGER = Mos(w=0.675, l=0.15)


@h.module
class mustick_cm_inv_4:
    A = h.Input()
    VGND, VNB, VPB, VPWR = h.Inouts(4)
    Y = h.Output()


# one pull-down and one pull-up finger a gate track
cell = mustick_cm_inv_4
for finger in range(1, FINGERS + 1):
    cell.add(sky130.NMOS_1p8V_LOW(PULL_DOWN_FINGER)(d=cell.Y, g=cell.A, s=cell.VGND, b=cell.VNB), name=f"mn{finger}")
    cell.add(sky130.PMOS_1p8V_STD(PULL_UP_FINGER)(d=cell.Y, g=cell.A, s=cell.VPWR, b=cell.VPB), name=f"mp{finger}")
