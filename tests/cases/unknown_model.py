# ---------------------------------------------------------------
# unknown_model.py : inverter with a misspelt pfet model
# ---------------------------------------------------------------

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

FIELDS = ("name", "drain", "gate", "source", "body", "model", "w", "l")

DEVICES = [
    ("MN0", "Y", "A", "VGND", "VNB", NFET, 0.42, 0.15),
    ("MP0", "Y", "A", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvx", 0.64, 0.15),
]

CIRCUIT = {
    "cell":    "unknown_model",
    "kit":     "sky130",
    "ports":   [("A", "input"), ("VGND", "supply"), ("VNB", "supply"),
                ("VPB", "supply"), ("VPWR", "supply"), ("Y", "output")],
    "devices": [dict(zip(FIELDS, row)) for row in DEVICES],
}
