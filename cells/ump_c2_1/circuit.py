# ---------------------------------------------------------------
# circuit.py : ump_c2_1 two-input C-element, plain description
# ---------------------------------------------------------------

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

PORTS = [
    ("A",    "input"),
    ("B",    "input"),
    ("VGND", "supply"),
    ("VNB",  "supply"),
    ("VPB",  "supply"),
    ("VPWR", "supply"),
    ("Y",    "output"),
]

FIELDS = ("name", "drain", "gate", "source", "body", "model", "w", "l")

DEVICES = [
    # pull-down of yb
    ("MN0", "yb",   "A",  "nu",   "VNB", NFET, 0.60, 0.15),
    ("MN1", "yb",   "B",  "nv",   "VNB", NFET, 0.60, 0.15),
    ("MN2", "nv",   "Y",  "VGND", "VNB", NFET, 0.60, 0.15),
    ("MN3", "VGND", "Y",  "nu",   "VNB", NFET, 0.60, 0.15),
    ("MN4", "nu",   "B",  "VGND", "VNB", NFET, 0.60, 0.15),

    # pull-up of yb
    ("MP0", "yb",   "A",  "pu",   "VPB", PFET, 0.64, 0.15),
    ("MP1", "yb",   "B",  "pv",   "VPB", PFET, 0.64, 0.15),
    ("MP2", "pv",   "Y",  "VPWR", "VPB", PFET, 0.64, 0.15),
    ("MP3", "VPWR", "Y",  "pu",   "VPB", PFET, 0.64, 0.15),
    ("MP4", "pu",   "B",  "VPWR", "VPB", PFET, 0.64, 0.15),

    # output inverter
    ("MN5", "Y",    "yb", "VGND", "VNB", NFET, 0.60, 0.15),
    ("MP5", "Y",    "yb", "VPWR", "VPB", PFET, 0.64, 0.15),
]

CIRCUIT = {
    "cell":    "ump_c2_1",
    "kit":     "sky130",
    "ports":   PORTS,
    "devices": [dict(zip(FIELDS, row)) for row in DEVICES],
}
