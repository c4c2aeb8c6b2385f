# ---------------------------------------------------------------
# function.py : ump_hsc_1 behaviour for characterisation
# ---------------------------------------------------------------

INPUTS  = ["WREQ", "RREQ"]
STATES  = ["W", "R"]
OUTPUTS = {"WACK": "W", "RACK": "!R"}

SUPPLIES = {
    "VPWR": "primary_power",
    "VGND": "primary_ground",
    "VPB":  "nwell",
    "VNB":  "pwell",
}

# Liberty statetable, inputs : states : next states
# Settled states only: F is 0 in every stable state, so a firing goes
# from W R = L L straight to H H, and a keeper set with both requests
# high holds (the keeper-blocked cases).
STATETABLE = [
    "L L : - - : L L",
    "L H : - - : L N",
    "H L : - - : N L",
    "H H : L L : H H",
    "H H : L H : N N",
    "H H : H - : N N",
]

# WREQ RREQ W R
STABLE = [
    (0, 0, 0, 0),
    (0, 1, 0, 0),
    (0, 1, 0, 1),
    (1, 0, 0, 0),
    (1, 0, 1, 0),
    (1, 1, 0, 1),
    (1, 1, 1, 0),
    (1, 1, 1, 1),
]

# timing arcs, each with every side state its when allows: the firing
# from whichever request comes last, and each side's return
FIRE_AFTER_WREQ = "RREQ&!WACK&RACK"
FIRE_AFTER_RREQ = "WREQ&!WACK&RACK"

ARCS = [
    {"related": "WREQ", "pin": "WACK", "edge": "rise", "when": FIRE_AFTER_WREQ,
     "sdf_cond": "RREQ == 1'b1 && WACK == 1'b0 && RACK == 1'b1", "sides": [{"RREQ": 1, "W": 0, "R": 0}]},
    {"related": "WREQ", "pin": "RACK", "edge": "fall", "when": FIRE_AFTER_WREQ,
     "sdf_cond": "RREQ == 1'b1 && WACK == 1'b0 && RACK == 1'b1", "sides": [{"RREQ": 1, "W": 0, "R": 0}]},
    {"related": "RREQ", "pin": "WACK", "edge": "rise", "when": FIRE_AFTER_RREQ,
     "sdf_cond": "WREQ == 1'b1 && WACK == 1'b0 && RACK == 1'b1", "sides": [{"WREQ": 1, "W": 0, "R": 0}]},
    {"related": "RREQ", "pin": "RACK", "edge": "fall", "when": FIRE_AFTER_RREQ,
     "sdf_cond": "WREQ == 1'b1 && WACK == 1'b0 && RACK == 1'b1", "sides": [{"WREQ": 1, "W": 0, "R": 0}]},
    {"related": "WREQ", "pin": "WACK", "edge": "fall", "when": "WACK",
     "sdf_cond": "WACK == 1'b1", "sides": [{"W": 1}]},
    {"related": "RREQ", "pin": "RACK", "edge": "rise", "when": "!RACK",
     "sdf_cond": "RACK == 1'b0", "sides": [{"R": 1}]},
]

# points added to the kit's slew (ns) and load (pF) grids
EXTRA_SLEWS = []
EXTRA_LOADS = []

# inner nets at each stable state, for the leakage operating points:
# with one request high and neither keeper set the outputs alone also
# fit a state with F set, so F and the keepers' nodes are named
NODESETS = {
    "Fb":  "1",
    "F":   "0",
    "Wb":  "!WACK",
    "Wbb": "!WACK",
    "Rb":  "RACK",
    "R":   "!RACK",
}
