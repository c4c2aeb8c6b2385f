# ---------------------------------------------------------------
# function.py : ump_mutex_1 behaviour for characterisation
# ---------------------------------------------------------------

INPUTS  = ["R1", "R2"]
STATES  = ["Q1", "Q2"]
OUTPUTS = {"G1": "Q1", "G2": "Q2"}

SUPPLIES = {
    "VPWR": "primary_power",
    "VGND": "primary_ground",
    "VPB":  "nwell",
    "VNB":  "pwell",
}

# Liberty statetable, inputs : states : next states
# Settled states only: a grant follows its own request while the other
# grant is low, and both hold while both requests are high. Both
# requests rising together is a tie, which no statetable can settle.
STATETABLE = [
    "L L : - - : L L",
    "H L : - - : H L",
    "L H : - - : L H",
    "H H : - - : N N",
]

# R1 R2 Q1 Q2
STABLE = [
    (0, 0, 0, 0),
    (0, 1, 0, 1),
    (1, 0, 1, 0),
    (1, 1, 0, 1),
    (1, 1, 1, 0),
]

# timing arcs, each with every side state its when allows: a grant on
# its own request, its release, and the hand-over when the other
# request falls while this one waits
ARCS = [
    {"related": "R1", "pin": "G1", "edge": "rise", "when": "!R2",
     "sdf_cond": "R2 == 1'b0", "sides": [{"R2": 0}]},
    {"related": "R1", "pin": "G1", "edge": "fall", "when": "G1",
     "sdf_cond": "G1 == 1'b1", "sides": [{"R2": 0}, {"R2": 1}]},
    {"related": "R2", "pin": "G1", "edge": "rise", "when": "R1&G2",
     "sdf_cond": "R1 == 1'b1 && G2 == 1'b1", "sides": [{"R1": 1, "G2": 1}]},
    {"related": "R2", "pin": "G2", "edge": "rise", "when": "!R1",
     "sdf_cond": "R1 == 1'b0", "sides": [{"R1": 0}]},
    {"related": "R2", "pin": "G2", "edge": "fall", "when": "G2",
     "sdf_cond": "G2 == 1'b1", "sides": [{"R1": 0}, {"R1": 1}]},
    {"related": "R1", "pin": "G2", "edge": "rise", "when": "R2&G1",
     "sdf_cond": "R2 == 1'b1 && G1 == 1'b1", "sides": [{"R2": 1, "G1": 1}]},
]

# points added to the kit's slew (ns) and load (pF) grids
EXTRA_SLEWS = []
EXTRA_LOADS = []

# inner nets at each stable state, for the leakage operating points:
# with both requests high the pins alone do not say which side holds
# the latch, so its nodes and the filters are named
NODESETS = {
    "L1":  "!G1",
    "L2":  "!G2",
    "F1":  "G1",
    "F2":  "G2",
    "G1b": "!G1",
    "G2b": "!G2",
}
