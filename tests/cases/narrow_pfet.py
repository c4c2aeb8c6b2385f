# ---------------------------------------------------------------
# narrow_pfet.py : inverter with a 0.36 um pfet
# ---------------------------------------------------------------

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

FIELDS = ("name", "drain", "gate", "source", "body", "model", "w", "l")

DEVICES = [
    ("MN0", "Y", "A", "VGND", "VNB", NFET, 0.42, 0.15),
    ("MP0", "Y", "A", "VPWR", "VPB", PFET, 0.36, 0.15),
]

CIRCUIT = {
    "cell":    "narrow_pfet",
    "kit":     "sky130",
    "ports":   [("A", "input"), ("VGND", "supply"), ("VNB", "supply"),
                ("VPB", "supply"), ("VPWR", "supply"), ("Y", "output")],
    "devices": [dict(zip(FIELDS, row)) for row in DEVICES],
}
