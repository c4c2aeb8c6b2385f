# ---------------------------------------------------------------
# circuit.py : ump_hsc_1 handshake controller, plain description
# ---------------------------------------------------------------

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

PORTS = [
    ("WREQ", "input"),
    ("RREQ", "input"),
    ("VGND", "supply"),
    ("VNB",  "supply"),
    ("VPB",  "supply"),
    ("VPWR", "supply"),
    ("WACK", "output"),
    ("RACK", "output"),
]

FIELDS = ("name", "drain", "gate", "source", "body", "model", "w", "l")

# Fb is the firing node, a C-element of P = WREQ & !WACK and
# Q = RREQ & RACK with F fed back. The F gate reads the write side
# through Wbb and the read side through RACK, which move only after
# WACK and R have, so F cannot clear before both keepers are set.
DEVICES = [
    # firing node, pull-down
    ("MN0",  "nu",   "Wbb",  "fa",   "VNB", NFET, 0.55, 0.15),
    ("MN1",  "fa",   "WREQ", "Fb",   "VNB", NFET, 0.55, 0.15),
    ("MN2",  "Fb",   "RREQ", "fb",   "VNB", NFET, 0.55, 0.15),
    ("MN3",  "fb",   "RACK", "nv",   "VNB", NFET, 0.55, 0.15),
    ("MN4",  "nv",   "F",    "VGND", "VNB", NFET, 0.55, 0.15),
    ("MN5",  "VGND", "F",    "nu",   "VNB", NFET, 0.55, 0.15),
    ("MN6",  "nu",   "RACK", "fc",   "VNB", NFET, 0.55, 0.15),
    ("MN7",  "fc",   "RREQ", "VGND", "VNB", NFET, 0.55, 0.15),

    # firing node, pull-up
    ("MP0",  "pu",   "Wbb",  "Fb",   "VPB", PFET, 0.42, 0.15),
    ("MP1",  "Fb",   "WREQ", "pu",   "VPB", PFET, 0.42, 0.15),
    ("MP2",  "pu",   "RREQ", "VPWR", "VPB", PFET, 0.42, 0.15),
    ("MP3",  "VPWR", "RACK", "pu",   "VPB", PFET, 0.42, 0.15),
    ("MP4",  "pu",   "F",    "VPWR", "VPB", PFET, 0.42, 0.15),
    ("MP5",  "VPWR", "F",    "pv",   "VPB", PFET, 0.42, 0.15),
    ("MP6",  "pv",   "RACK", "Fb",   "VPB", PFET, 0.42, 0.15),
    ("MP7",  "Fb",   "RREQ", "pv",   "VPB", PFET, 0.42, 0.15),

    # F
    ("MN8",  "F",    "Fb",   "VGND", "VNB", NFET, 0.55, 0.15),
    ("MP8",  "F",    "Fb",   "VPWR", "VPB", PFET, 0.84, 0.15),

    # write keeper, Wb = !(WREQ & (WACK | F))
    ("MN9",  "Wb",   "WREQ", "wa",   "VNB", NFET, 0.55, 0.15),
    ("MN10", "wa",   "WACK", "VGND", "VNB", NFET, 0.55, 0.15),
    ("MN11", "VGND", "F",    "wa",   "VNB", NFET, 0.55, 0.15),
    ("MP9",  "Wb",   "WREQ", "VPWR", "VPB", PFET, 0.64, 0.15),
    ("MP10", "Wb",   "WACK", "wp",   "VPB", PFET, 0.42, 0.15),
    ("MP11", "wp",   "F",    "VPWR", "VPB", PFET, 0.42, 0.15),

    # WACK, drive 1
    ("MN12", "WACK", "Wb",   "VGND", "VNB", NFET, 0.65, 0.15),
    ("MP12", "WACK", "Wb",   "VPWR", "VPB", PFET, 1.00, 0.15),

    # Wbb, the write side as the F gate sees it
    ("MN13", "Wbb",  "WACK", "VGND", "VNB", NFET, 0.42, 0.15),
    ("MP13", "Wbb",  "WACK", "VPWR", "VPB", PFET, 0.42, 0.15),

    # read keeper, Rb = !(RREQ & (R | F))
    ("MN14", "Rb",   "RREQ", "ra",   "VNB", NFET, 0.55, 0.15),
    ("MN15", "ra",   "R",    "VGND", "VNB", NFET, 0.55, 0.15),
    ("MN16", "VGND", "F",    "ra",   "VNB", NFET, 0.55, 0.15),
    ("MP14", "Rb",   "RREQ", "VPWR", "VPB", PFET, 0.64, 0.15),
    ("MP15", "Rb",   "R",    "rp",   "VPB", PFET, 0.42, 0.15),
    ("MP16", "rp",   "F",    "VPWR", "VPB", PFET, 0.42, 0.15),

    # R
    ("MN17", "R",    "Rb",   "VGND", "VNB", NFET, 0.42, 0.15),
    ("MP17", "R",    "Rb",   "VPWR", "VPB", PFET, 0.64, 0.15),

    # RACK, drive 1
    ("MN18", "RACK", "R",    "VGND", "VNB", NFET, 0.65, 0.15),
    ("MP18", "RACK", "R",    "VPWR", "VPB", PFET, 1.00, 0.15),
]

CIRCUIT = {
    "cell":    "ump_hsc_1",
    "kit":     "sky130",
    "ports":   PORTS,
    "devices": [dict(zip(FIELDS, row)) for row in DEVICES],
}
