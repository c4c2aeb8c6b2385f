# ---------------------------------------------------------------
# dangling.py : inverter whose nfet source goes nowhere
# ---------------------------------------------------------------

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

FIELDS = ("name", "drain", "gate", "source", "body", "model", "w", "l")

DEVICES = [
    ("MN0", "Y", "A", "ns",   "VNB", NFET, 0.42, 0.15),
    ("MP0", "Y", "A", "VPWR", "VPB", PFET, 0.64, 0.15),
]

CIRCUIT = {
    "cell":    "dangling",
    "kit":     "sky130",
    "ports":   [("A", "input"), ("VGND", "supply"), ("VNB", "supply"),
                ("VPB", "supply"), ("VPWR", "supply"), ("Y", "output")],
    "devices": [dict(zip(FIELDS, row)) for row in DEVICES],
}
