"""SG13G2 layer numbers (GDS layer, datatype), from the kit's KLayout layer properties.

Every layout script, the rule check, the wiring model and the gradient benches take
their layers from here.
"""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
SALBLOCK = (28, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
PWELL_BLOCK = (46, 21)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

TEXT_DATATYPE = 25
PIN_DATATYPE = 2

# conductors, lowest first
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal1": (126, 0),
    "topmetal2": (134, 0),
}
# cut: its layer, the conductor below (None for diffusion or poly), the one above
CUTS = {
    "contact": ((6, 0), None, "metal1"),
    "via1": ((19, 0), "metal1", "metal2"),
    "via2": ((29, 0), "metal2", "metal3"),
    "via3": ((49, 0), "metal3", "metal4"),
    "via4": ((66, 0), "metal4", "metal5"),
    "topvia1": ((125, 0), "metal5", "topmetal1"),
    "topvia2": ((133, 0), "topmetal1", "topmetal2"),
}


def text(conductor):
    """Label layer of a conductor"""
    return (METALS[conductor][0], TEXT_DATATYPE)


def pin(conductor):
    """Pin layer of a conductor"""
    return (METALS[conductor][0], PIN_DATATYPE)
