# ---------------------------------------------------------------
# function.py : C-element whose listed side state misses its when
# ---------------------------------------------------------------

INPUTS   = ["A", "B"]
STATES   = ["IQ"]
OUTPUTS  = {"Y": "IQ"}
SUPPLIES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}

STATETABLE = ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"]

# A  B  IQ
STABLE = [(0, 0, 0), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 1)]

ARCS = [
    {"related": "A", "pin": "Y", "edge": "rise", "when": "B", "sdf_cond": "B == 1'b1", "sides": []},
]
