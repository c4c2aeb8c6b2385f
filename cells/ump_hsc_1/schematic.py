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

    F, Fb, Pb, Qb, R, Rb, Wb, Wbb, nu, nv, pu, pv, ra, rp, wa, wp, x, y = h.Signals(18)

    # Pb = !(WREQ & Wbb)
    MN0  = nfet(0.60)(d=Pb,   g=Wbb,  s=x,    b=VNB)
    MN1  = nfet(0.60)(d=x,    g=WREQ, s=VGND, b=VNB)
    MP0  = pfet(0.64)(d=Pb,   g=Wbb,  s=VPWR, b=VPB)
    MP1  = pfet(0.64)(d=VPWR, g=WREQ, s=Pb,   b=VPB)

    # Qb = !(RREQ & RACK)
    MN2  = nfet(0.60)(d=Qb,   g=RREQ, s=y,    b=VNB)
    MN3  = nfet(0.60)(d=y,    g=RACK, s=VGND, b=VNB)
    MP2  = pfet(0.64)(d=VPWR, g=RREQ, s=Qb,   b=VPB)
    MP3  = pfet(0.64)(d=Qb,   g=RACK, s=VPWR, b=VPB)

    # C-element, F = !maj(Pb, Qb, Fb)
    MN4  = nfet(0.60)(d=F,    g=Pb,   s=nu,   b=VNB)
    MN5  = nfet(0.60)(d=F,    g=Qb,   s=nv,   b=VNB)
    MN6  = nfet(0.60)(d=nv,   g=Fb,   s=VGND, b=VNB)
    MN7  = nfet(0.60)(d=VGND, g=Fb,   s=nu,   b=VNB)
    MN8  = nfet(0.60)(d=nu,   g=Qb,   s=VGND, b=VNB)
    MP4  = pfet(0.64)(d=F,    g=Pb,   s=pu,   b=VPB)
    MP5  = pfet(0.64)(d=F,    g=Qb,   s=pv,   b=VPB)
    MP6  = pfet(0.64)(d=pv,   g=Fb,   s=VPWR, b=VPB)
    MP7  = pfet(0.64)(d=VPWR, g=Fb,   s=pu,   b=VPB)
    MP8  = pfet(0.64)(d=pu,   g=Qb,   s=VPWR, b=VPB)

    # Fb
    MN9  = nfet(0.60)(d=Fb,   g=F,    s=VGND, b=VNB)
    MP9  = pfet(0.64)(d=Fb,   g=F,    s=VPWR, b=VPB)

    # write keeper, Wb = !(WREQ & (WACK | F))
    MN10 = nfet(0.60)(d=Wb,   g=WREQ, s=wa,   b=VNB)
    MN11 = nfet(0.60)(d=wa,   g=WACK, s=VGND, b=VNB)
    MN12 = nfet(0.60)(d=VGND, g=F,    s=wa,   b=VNB)
    MP10 = pfet(0.64)(d=Wb,   g=WREQ, s=VPWR, b=VPB)
    MP11 = pfet(0.64)(d=Wb,   g=WACK, s=wp,   b=VPB)
    MP12 = pfet(0.64)(d=wp,   g=F,    s=VPWR, b=VPB)

    # WACK, drive 1
    MN13 = nfet(0.65)(d=WACK, g=Wb,   s=VGND, b=VNB)
    MP13 = pfet(1.00)(d=WACK, g=Wb,   s=VPWR, b=VPB)

    # Wbb, the write side as the NAND gate sees it
    MN14 = nfet(0.60)(d=Wbb,  g=WACK, s=VGND, b=VNB)
    MP14 = pfet(0.64)(d=Wbb,  g=WACK, s=VPWR, b=VPB)

    # read keeper, Rb = !(RREQ & (R | F))
    MN15 = nfet(0.60)(d=Rb,   g=RREQ, s=ra,   b=VNB)
    MN16 = nfet(0.60)(d=ra,   g=R,    s=VGND, b=VNB)
    MN17 = nfet(0.60)(d=VGND, g=F,    s=ra,   b=VNB)
    MP15 = pfet(0.64)(d=Rb,   g=RREQ, s=VPWR, b=VPB)
    MP16 = pfet(0.64)(d=Rb,   g=R,    s=rp,   b=VPB)
    MP17 = pfet(0.64)(d=rp,   g=F,    s=VPWR, b=VPB)

    # R
    MN18 = nfet(0.60)(d=R,    g=Rb,   s=VGND, b=VNB)
    MP18 = pfet(0.64)(d=R,    g=Rb,   s=VPWR, b=VPB)

    # RACK, drive 1
    MN19 = nfet(0.65)(d=RACK, g=R,    s=VGND, b=VNB)
    MP19 = pfet(1.00)(d=RACK, g=R,    s=VPWR, b=VPB)

if __name__ == "__main__":
    sys.exit(netlist.hdl21_main(ump_hsc_1))
