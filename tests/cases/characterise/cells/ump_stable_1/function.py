# ---------------------------------------------------------------
# function.py : C-element with one stable state left out
# ---------------------------------------------------------------

INPUTS   = ["A", "B"]
STATES   = ["IQ"]
OUTPUTS  = {"Y": "IQ"}
SUPPLIES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}

STATETABLE = ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"]

# A  B  IQ
STABLE = [(0, 0, 0), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 1, 1)]

ARCS = []
