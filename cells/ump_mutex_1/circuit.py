# ---------------------------------------------------------------
# circuit.py : ump_mutex_1 request/grant mutex, plain description
# ---------------------------------------------------------------

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

PORTS = [
    ("R1",   "input"),
    ("R2",   "input"),
    ("VGND", "supply"),
    ("VNB",  "supply"),
    ("VPB",  "supply"),
    ("VPWR", "supply"),
    ("G1",   "output"),
    ("G2",   "output"),
]

FIELDS = ("name", "drain", "gate", "source", "body", "model", "w", "l")

# The two halves are the same devices with 1 and 2 swapped. L1 and L2
# are the NAND latch, low on the winning side. Each filter pfet takes
# its source from the other side's latch node, so F1 can rise only once
# L2 stands a threshold above L1, and F1 stays low while the latch is
# balanced. Two inverters buffer F1 to the pin.
DEVICES = [
    # latch, L1 = !(R1 & L2)
    ("MN0",  "L1",   "L2",   "s1",   "VNB", NFET, 0.65, 0.15),
    ("MN1",  "s1",   "R1",   "VGND", "VNB", NFET, 0.65, 0.15),
    ("MP0",  "L1",   "L2",   "VPWR", "VPB", PFET, 1.00, 0.15),
    ("MP1",  "VPWR", "R1",   "L1",   "VPB", PFET, 1.00, 0.15),

    # filter, F1 high only while L2 - L1 exceeds a threshold
    ("MN2",  "F1",   "L1",   "VGND", "VNB", NFET, 0.42, 0.15),
    ("MP2",  "F1",   "L1",   "L2",   "VPB", PFET, 0.64, 0.15),

    # G1b = !F1
    ("MN3",  "G1b",  "F1",   "VGND", "VNB", NFET, 0.42, 0.15),
    ("MP3",  "G1b",  "F1",   "VPWR", "VPB", PFET, 0.64, 0.15),

    # G1, drive 1
    ("MN4",  "G1",   "G1b",  "VGND", "VNB", NFET, 0.65, 0.15),
    ("MP4",  "G1",   "G1b",  "VPWR", "VPB", PFET, 1.00, 0.15),

    # latch, L2 = !(R2 & L1)
    ("MN5",  "L2",   "L1",   "s2",   "VNB", NFET, 0.65, 0.15),
    ("MN6",  "s2",   "R2",   "VGND", "VNB", NFET, 0.65, 0.15),
    ("MP5",  "L2",   "L1",   "VPWR", "VPB", PFET, 1.00, 0.15),
    ("MP6",  "VPWR", "R2",   "L2",   "VPB", PFET, 1.00, 0.15),

    # filter of G2
    ("MN7",  "F2",   "L2",   "VGND", "VNB", NFET, 0.42, 0.15),
    ("MP7",  "F2",   "L2",   "L1",   "VPB", PFET, 0.64, 0.15),

    # G2b = !F2
    ("MN8",  "G2b",  "F2",   "VGND", "VNB", NFET, 0.42, 0.15),
    ("MP8",  "G2b",  "F2",   "VPWR", "VPB", PFET, 0.64, 0.15),

    # G2, drive 1
    ("MN9",  "G2",   "G2b",  "VGND", "VNB", NFET, 0.65, 0.15),
    ("MP9",  "G2",   "G2b",  "VPWR", "VPB", PFET, 1.00, 0.15),
]

CIRCUIT = {
    "cell":    "ump_mutex_1",
    "kit":     "sky130",
    "ports":   PORTS,
    "devices": [dict(zip(FIELDS, row)) for row in DEVICES],
}
