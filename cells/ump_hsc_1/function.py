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
