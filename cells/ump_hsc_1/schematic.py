# ---------------------------------------------------------------
# schematic.py : ump_hsc_1 handshake controller in Hdl21
# ---------------------------------------------------------------
#
# Run with build/venv-hdl21/bin/python, which has hdl21 and sky130-hdl21.

import sys
from copy import deepcopy
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky130
from sky130_hdl21 import primitives
from vlsirtools import SpiceType

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from umpirecells import netlist

Params = sky130.Sky130MosParams

# narrow nfet
# sky130-hdl21 has no module for this model, and Magic extracts any nfet
# under 0.42 um in a standard cell under this name.
SPECIAL_NFET = h.ExternalModule(
    domain     = "sky130",
    name       = "sky130_fd_pr__special_nfet_01v8",
    desc       = "sky130 nfet below 0.42 um, standard-cell extraction",
    port_list  = deepcopy(h.Mos.port_list),
    paramtype  = Params,
    spicetype  = SpiceType.SUBCKT,
)


def nfet(w, l=0.15):
    return primitives.NMOS_1p8V_STD(Params(w=w, l=l))


def pfet(w, l=0.15):
    return primitives.PMOS_1p8V_HIGH(Params(w=w, l=l))


def special_nfet(w, l=0.15):
    return SPECIAL_NFET(Params(w=w, l=l))


@h.module
class ump_hsc_1:
    WREQ = h.Input()
    RREQ = h.Input()
    VGND = h.Inout()
    VNB  = h.Inout()
    VPB  = h.Inout()
    VPWR = h.Inout()
    WACK = h.Output()
    RACK = h.Output()

    F, Fb, R, Rb, Wb, Wbb, fa, fb, fc, nu, nv, pu, pv, ra, rp, wa, wp = h.Signals(17)

    # firing node, pull-down
    MN0  = nfet(0.55)(d=nu,   g=Wbb,  s=fa,   b=VNB)
    MN1  = nfet(0.55)(d=fa,   g=WREQ, s=Fb,   b=VNB)
    MN2  = nfet(0.55)(d=Fb,   g=RREQ, s=fb,   b=VNB)
    MN3  = nfet(0.55)(d=fb,   g=RACK, s=nv,   b=VNB)
    MN4  = nfet(0.55)(d=nv,   g=F,    s=VGND, b=VNB)
    MN5  = nfet(0.55)(d=VGND, g=F,    s=nu,   b=VNB)
    MN6  = nfet(0.55)(d=nu,   g=RACK, s=fc,   b=VNB)
    MN7  = nfet(0.55)(d=fc,   g=RREQ, s=VGND, b=VNB)

    # firing node, pull-up
    MP0  = pfet(0.42)(d=pu,   g=Wbb,  s=Fb,   b=VPB)
    MP1  = pfet(0.42)(d=Fb,   g=WREQ, s=pu,   b=VPB)
    MP2  = pfet(0.42)(d=pu,   g=RREQ, s=VPWR, b=VPB)
    MP3  = pfet(0.42)(d=VPWR, g=RACK, s=pu,   b=VPB)
    MP4  = pfet(0.42)(d=pu,   g=F,    s=VPWR, b=VPB)
    MP5  = pfet(0.42)(d=VPWR, g=F,    s=pv,   b=VPB)
    MP6  = pfet(0.42)(d=pv,   g=RACK, s=Fb,   b=VPB)
    MP7  = pfet(0.42)(d=Fb,   g=RREQ, s=pv,   b=VPB)

    # F
    MN8  = nfet(0.55)(d=F,    g=Fb,   s=VGND, b=VNB)
    MP8  = pfet(0.84)(d=F,    g=Fb,   s=VPWR, b=VPB)

    # write keeper, Wb = !(WREQ & (WACK | F))
    MN9  = nfet(0.55)(d=Wb,   g=WREQ, s=wa,   b=VNB)
    MN10 = nfet(0.55)(d=wa,   g=WACK, s=VGND, b=VNB)
    MN11 = nfet(0.55)(d=VGND, g=F,    s=wa,   b=VNB)
    MP9  = pfet(0.64)(d=Wb,   g=WREQ, s=VPWR, b=VPB)
    MP10 = pfet(0.42)(d=Wb,   g=WACK, s=wp,   b=VPB)
    MP11 = pfet(0.42)(d=wp,   g=F,    s=VPWR, b=VPB)

    # WACK, drive 1
    MN12 = nfet(0.65)(d=WACK, g=Wb,   s=VGND, b=VNB)
    MP12 = pfet(1.00)(d=WACK, g=Wb,   s=VPWR, b=VPB)

    # Wbb, the write side as the F gate sees it
    MN13 = nfet(0.42)(d=Wbb,  g=WACK, s=VGND, b=VNB)
    MP13 = pfet(0.42)(d=Wbb,  g=WACK, s=VPWR, b=VPB)

    # read keeper, Rb = !(RREQ & (R | F))
    MN14 = nfet(0.55)(d=Rb,   g=RREQ, s=ra,   b=VNB)
    MN15 = nfet(0.55)(d=ra,   g=R,    s=VGND, b=VNB)
    MN16 = nfet(0.55)(d=VGND, g=F,    s=ra,   b=VNB)
    MP14 = pfet(0.64)(d=Rb,   g=RREQ, s=VPWR, b=VPB)
    MP15 = pfet(0.42)(d=Rb,   g=R,    s=rp,   b=VPB)
    MP16 = pfet(0.42)(d=rp,   g=F,    s=VPWR, b=VPB)

    # R
    MN17 = nfet(0.42)(d=R,    g=Rb,   s=VGND, b=VNB)
    MP17 = pfet(0.64)(d=R,    g=Rb,   s=VPWR, b=VPB)

    # RACK, drive 1
    MN18 = nfet(0.65)(d=RACK, g=R,    s=VGND, b=VNB)
    MP18 = pfet(1.00)(d=RACK, g=R,    s=VPWR, b=VPB)

if __name__ == "__main__":
    sys.exit(netlist.hdl21_main(ump_hsc_1))
