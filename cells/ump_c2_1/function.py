# ---------------------------------------------------------------
# function.py : ump_c2_1 behaviour for characterisation
# ---------------------------------------------------------------

INPUTS  = ["A", "B"]
STATES  = ["IQ"]
OUTPUTS = {"Y": "IQ"}

SUPPLIES = {
    "VPWR": "primary_power",
    "VGND": "primary_ground",
    "VPB":  "nwell",
    "VNB":  "pwell",
}

# Liberty statetable, inputs : state : next state
STATETABLE = [
    "L L : - : L",
    "H H : - : H",
    "L H : - : N",
    "H L : - : N",
]

# A  B  IQ
STABLE = [
    (0, 0, 0),
    (0, 1, 0),
    (0, 1, 1),
    (1, 0, 0),
    (1, 0, 1),
    (1, 1, 1),
]

# timing arcs, each with every side state its when allows
ARCS = [
    {"related": "A", "pin": "Y", "edge": "rise", "when": "B",  "sdf_cond": "B == 1'b1", "sides": [{"B": 1}]},
    {"related": "A", "pin": "Y", "edge": "fall", "when": "!B", "sdf_cond": "B == 1'b0", "sides": [{"B": 0}]},
    {"related": "B", "pin": "Y", "edge": "rise", "when": "A",  "sdf_cond": "A == 1'b1", "sides": [{"A": 1}]},
    {"related": "B", "pin": "Y", "edge": "fall", "when": "!A", "sdf_cond": "A == 1'b0", "sides": [{"A": 0}]},
]

# points added to the kit's slew (ns) and load (pF) grids
EXTRA_SLEWS = []
EXTRA_LOADS = []
