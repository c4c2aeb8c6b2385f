# ---------------------------------------------------------------
# schematic.py : ump_mutex_1 request/grant mutex in Hdl21
# ---------------------------------------------------------------
#
# Run with build/venv-hdl21/bin/python, which has hdl21 and sky130-hdl21.

import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky130
from sky130_hdl21 import primitives

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from umpirecells import netlist

Params = sky130.Sky130MosParams


def nfet(w, l=0.15):
    return primitives.NMOS_1p8V_STD(Params(w=w, l=l))


def pfet(w, l=0.15):
    return primitives.PMOS_1p8V_HIGH(Params(w=w, l=l))


@h.module
class ump_mutex_1:
    R1   = h.Input()
    R2   = h.Input()
    VGND = h.Inout()
    VNB  = h.Inout()
    VPB  = h.Inout()
    VPWR = h.Inout()
    G1   = h.Output()
    G2   = h.Output()

    F1, F2, G1b, G2b, L1, L2, s1, s2 = h.Signals(8)

    # latch, L1 = !(R1 & L2)
    MN0  = nfet(0.65)(d=L1,   g=L2,   s=s1,   b=VNB)
    MN1  = nfet(0.65)(d=s1,   g=R1,   s=VGND, b=VNB)
    MP0  = pfet(1.00)(d=L1,   g=L2,   s=VPWR, b=VPB)
    MP1  = pfet(1.00)(d=VPWR, g=R1,   s=L1,   b=VPB)

    # filter, F1 high only while L2 - L1 exceeds a threshold
    MN2  = nfet(0.42)(d=F1,   g=L1,   s=VGND, b=VNB)
    MP2  = pfet(0.64)(d=F1,   g=L1,   s=L2,   b=VPB)

    # G1b = !F1
    MN3  = nfet(0.42)(d=G1b,  g=F1,   s=VGND, b=VNB)
    MP3  = pfet(0.64)(d=G1b,  g=F1,   s=VPWR, b=VPB)

    # G1, drive 1
    MN4  = nfet(0.65)(d=G1,   g=G1b,  s=VGND, b=VNB)
    MP4  = pfet(1.00)(d=G1,   g=G1b,  s=VPWR, b=VPB)

    # latch, L2 = !(R2 & L1)
    MN5  = nfet(0.65)(d=L2,   g=L1,   s=s2,   b=VNB)
    MN6  = nfet(0.65)(d=s2,   g=R2,   s=VGND, b=VNB)
    MP5  = pfet(1.00)(d=L2,   g=L1,   s=VPWR, b=VPB)
    MP6  = pfet(1.00)(d=VPWR, g=R2,   s=L2,   b=VPB)

    # filter of G2
    MN7  = nfet(0.42)(d=F2,   g=L2,   s=VGND, b=VNB)
    MP7  = pfet(0.64)(d=F2,   g=L2,   s=L1,   b=VPB)

    # G2b = !F2
    MN8  = nfet(0.42)(d=G2b,  g=F2,   s=VGND, b=VNB)
    MP8  = pfet(0.64)(d=G2b,  g=F2,   s=VPWR, b=VPB)

    # G2, drive 1
    MN9  = nfet(0.65)(d=G2,   g=G2b,  s=VGND, b=VNB)
    MP9  = pfet(1.00)(d=G2,   g=G2b,  s=VPWR, b=VPB)

if __name__ == "__main__":
    sys.exit(netlist.hdl21_main(ump_mutex_1))
