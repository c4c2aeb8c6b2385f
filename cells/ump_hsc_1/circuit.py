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

# F is a C-element of P = WREQ & !WACK and Q = RREQ & RACK. The two
# NAND gates give Pb and Qb, and the C-element's output Fb = C(Pb, Qb)
# leaves F on its inner node. The NAND gates read the write side
# through Wbb and the read side through RACK, which move only after
# WACK and R have, so F cannot clear before both keepers are set.
DEVICES = [
    # Pb = !(WREQ & Wbb)
    ("MN0",  "Pb",   "Wbb",  "x",    "VNB", NFET, 0.60, 0.15),
    ("MN1",  "x",    "WREQ", "VGND", "VNB", NFET, 0.60, 0.15),
    ("MP0",  "Pb",   "Wbb",  "VPWR", "VPB", PFET, 0.64, 0.15),
    ("MP1",  "VPWR", "WREQ", "Pb",   "VPB", PFET, 0.64, 0.15),

    # Qb = !(RREQ & RACK)
    ("MN2",  "Qb",   "RREQ", "y",    "VNB", NFET, 0.60, 0.15),
    ("MN3",  "y",    "RACK", "VGND", "VNB", NFET, 0.60, 0.15),
    ("MP2",  "VPWR", "RREQ", "Qb",   "VPB", PFET, 0.64, 0.15),
    ("MP3",  "Qb",   "RACK", "VPWR", "VPB", PFET, 0.64, 0.15),

    # C-element, F = !maj(Pb, Qb, Fb)
    ("MN4",  "F",    "Pb",   "nu",   "VNB", NFET, 0.60, 0.15),
    ("MN5",  "F",    "Qb",   "nv",   "VNB", NFET, 0.60, 0.15),
    ("MN6",  "nv",   "Fb",   "VGND", "VNB", NFET, 0.60, 0.15),
    ("MN7",  "VGND", "Fb",   "nu",   "VNB", NFET, 0.60, 0.15),
    ("MN8",  "nu",   "Qb",   "VGND", "VNB", NFET, 0.60, 0.15),
    ("MP4",  "F",    "Pb",   "pu",   "VPB", PFET, 0.64, 0.15),
    ("MP5",  "F",    "Qb",   "pv",   "VPB", PFET, 0.64, 0.15),
    ("MP6",  "pv",   "Fb",   "VPWR", "VPB", PFET, 0.64, 0.15),
    ("MP7",  "VPWR", "Fb",   "pu",   "VPB", PFET, 0.64, 0.15),
    ("MP8",  "pu",   "Qb",   "VPWR", "VPB", PFET, 0.64, 0.15),

    # Fb
    ("MN9",  "Fb",   "F",    "VGND", "VNB", NFET, 0.60, 0.15),
    ("MP9",  "Fb",   "F",    "VPWR", "VPB", PFET, 0.64, 0.15),

    # write keeper, Wb = !(WREQ & (WACK | F))
    ("MN10", "Wb",   "WREQ", "wa",   "VNB", NFET, 0.60, 0.15),
    ("MN11", "wa",   "WACK", "VGND", "VNB", NFET, 0.60, 0.15),
    ("MN12", "VGND", "F",    "wa",   "VNB", NFET, 0.60, 0.15),
    ("MP10", "Wb",   "WREQ", "VPWR", "VPB", PFET, 0.64, 0.15),
    ("MP11", "Wb",   "WACK", "wp",   "VPB", PFET, 0.64, 0.15),
    ("MP12", "wp",   "F",    "VPWR", "VPB", PFET, 0.64, 0.15),

    # WACK, drive 1
    ("MN13", "WACK", "Wb",   "VGND", "VNB", NFET, 0.65, 0.15),
    ("MP13", "WACK", "Wb",   "VPWR", "VPB", PFET, 1.00, 0.15),

    # Wbb, the write side as the NAND gate sees it
    ("MN14", "Wbb",  "WACK", "VGND", "VNB", NFET, 0.60, 0.15),
    ("MP14", "Wbb",  "WACK", "VPWR", "VPB", PFET, 0.64, 0.15),

    # read keeper, Rb = !(RREQ & (R | F))
    ("MN15", "Rb",   "RREQ", "ra",   "VNB", NFET, 0.60, 0.15),
    ("MN16", "ra",   "R",    "VGND", "VNB", NFET, 0.60, 0.15),
    ("MN17", "VGND", "F",    "ra",   "VNB", NFET, 0.60, 0.15),
    ("MP15", "Rb",   "RREQ", "VPWR", "VPB", PFET, 0.64, 0.15),
    ("MP16", "Rb",   "R",    "rp",   "VPB", PFET, 0.64, 0.15),
    ("MP17", "rp",   "F",    "VPWR", "VPB", PFET, 0.64, 0.15),

    # R
    ("MN18", "R",    "Rb",   "VGND", "VNB", NFET, 0.60, 0.15),
    ("MP18", "R",    "Rb",   "VPWR", "VPB", PFET, 0.64, 0.15),

    # RACK, drive 1
    ("MN19", "RACK", "R",    "VGND", "VNB", NFET, 0.65, 0.15),
    ("MP19", "RACK", "R",    "VPWR", "VPB", PFET, 1.00, 0.15),
]

CIRCUIT = {
    "cell":    "ump_hsc_1",
    "kit":     "sky130",
    "ports":   PORTS,
    "devices": [dict(zip(FIELDS, row)) for row in DEVICES],
}
