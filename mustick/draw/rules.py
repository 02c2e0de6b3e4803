# SKY130 rule table for the stick compiler, in um.
# Rule names are those of the SKY130 periphery rules; "row" values are the heights of
# the sky130_fd_sc_hd row template, measured from the kit's GDS, so that cells abut it.

GRID = 0.005                      # x.1b manufacturing grid

# row template
SITE_WIDTH = 0.46                 # row: site unithd
CELL_HEIGHT = 2.72                # row: site unithd
RAIL_MET1_HALF = 0.24             # row: met1 rail, y -0.24 to 0.24
RAIL_LI_HALF = 0.085              # row: li1 rail, y -0.085 to 0.085
MCON_RAIL_PITCH = 0.46            # row: one rail mcon per site
MCON_RAIL_X = 0.145               # row: first rail mcon at x 0.145
NWELL_BOTTOM = 1.305              # row: nwell from y 1.305
NWELL_TOP = 2.91                  # row: nwell to y 2.91
NWELL_SIDE = 0.19                 # row: nwell 0.19 past each side
NSDM_BOTTOM = -0.19               # row: nsdm from y -0.19
NSDM_TOP = 1.015                  # row: nsdm to y 1.015
PSDM_BOTTOM = 1.355               # row: psdm from y 1.355
PSDM_TOP = 2.91                   # row: psdm to y 2.91
HVTP_BOTTOM = 1.25                # row: hvtp from y 1.25
HVTP_TOP = 2.72                   # row: hvtp to the cell top
NPC_BOTTOM = 0.975                # row: npc band from y 0.975
NPC_TOP = 1.345                   # row: npc band to y 1.345
NDIFF_BOTTOM = 0.235              # row: lowest n diffusion
PDIFF_TOP = 2.485                 # row: highest p diffusion

# diffusion
DIFF_WIDTH = 0.15                 # difftap.1
DIFF_SPACE = 0.27                 # difftap.3
GATE_WIDTH_MIN = 0.42             # difftap.2
NWELL_ENCLOSE_PDIFF = 0.18        # difftap.8
NWELL_SPACE_NDIFF = 0.34          # difftap.9
IMPLANT_ENCLOSE_DIFF = 0.125      # nsd.5a, psd.5a

# poly
POLY_WIDTH = 0.15                 # poly.1a
POLY_SPACE = 0.21                 # poly.2
POLY_DIFF_SPACE = 0.075           # poly.4
POLY_ENDCAP = 0.13                # poly.8
DIFF_PAST_POLY = 0.25             # poly.7

# local interconnect contacts
LICON = 0.17                      # licon.1
LICON_SPACE = 0.17                # licon.2
DIFF_ENCLOSE_LICON = 0.04         # licon.5a
DIFF_ENCLOSE_LICON_END = 0.06     # licon.5c
POLY_ENCLOSE_LICON = 0.05         # licon.8
POLY_ENCLOSE_LICON_END = 0.08     # licon.8a
NPC_ENCLOSE_LICON = 0.1           # licon.9
LICON_GATE_SPACE = 0.055          # licon.11
POLY_LICON_DIFF_SPACE = 0.19      # licon.14

# local interconnect
LI_WIDTH = 0.17                   # li.1
LI_SPACE = 0.17                   # li.3
LI_ENCLOSE_LICON_END = 0.08       # li.5
LI_AREA = 0.0561                  # li.6

# mcon and met1 on the rails
MCON = 0.17                       # ct.1
MCON_SPACE = 0.19                 # ct.2

# threshold adjust
VT_ENCLOSE_GATE = 0.18            # lvtn.4b, hvtp.3
VT_WIDTH = 0.38                   # lvtn.1a, hvtp.1
VT_SPACE = 0.38                   # lvtn.2, hvtp.2

# GDS layers (layer, datatype)
LAYER = {
    "nwell": (64, 20), "nwell_label": (64, 5), "nwell_pin": (64, 16),
    "pwell_label": (64, 59), "pwell_pin": (122, 16),
    "diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "li": (67, 20), "li_label": (67, 5), "li_pin": (67, 16),
    "mcon": (67, 44), "met1": (68, 20), "met1_label": (68, 5), "met1_pin": (68, 16),
    "areaid_sc": (81, 4), "boundary": (236, 0),
}

# devices: least width and length that the kit's models bin, and the threshold layer
DEVICES = {
    "nfet_01v8": {"type": "n", "wmin": 0.42, "lmin": 0.15, "vt": None},
    "nfet_01v8_lvt": {"type": "n", "wmin": 0.42, "lmin": 0.15, "vt": "lvtn"},
    "pfet_01v8": {"type": "p", "wmin": 0.42, "lmin": 0.15, "vt": None},
    "pfet_01v8_hvt": {"type": "p", "wmin": 0.42, "lmin": 0.15, "vt": "hvtp"},
    "pfet_01v8_lvt": {"type": "p", "wmin": 0.42, "lmin": 0.35, "vt": "lvtn"},
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)
