# ---------------------------------------------------------------
# schematic.py : ump_c2_1 two-input C-element in Hdl21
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
class ump_c2_1:
    A    = h.Input()
    B    = h.Input()
    VGND = h.Inout()
    VNB  = h.Inout()
    VPB  = h.Inout()
    VPWR = h.Inout()
    Y    = h.Output()

    yb, nu, nv, pu, pv = h.Signals(5)

    # pull-down of yb
    MN0 = nfet(0.60)(d=yb,   g=A,  s=nu,   b=VNB)
    MN1 = nfet(0.60)(d=yb,   g=B,  s=nv,   b=VNB)
    MN2 = nfet(0.60)(d=nv,   g=Y,  s=VGND, b=VNB)
    MN3 = nfet(0.60)(d=VGND, g=Y,  s=nu,   b=VNB)
    MN4 = nfet(0.60)(d=nu,   g=B,  s=VGND, b=VNB)

    # pull-up of yb
    MP0 = pfet(0.64)(d=yb,   g=A,  s=pu,   b=VPB)
    MP1 = pfet(0.64)(d=yb,   g=B,  s=pv,   b=VPB)
    MP2 = pfet(0.64)(d=pv,   g=Y,  s=VPWR, b=VPB)
    MP3 = pfet(0.64)(d=VPWR, g=Y,  s=pu,   b=VPB)
    MP4 = pfet(0.64)(d=pu,   g=B,  s=VPWR, b=VPB)

    # output inverter
    MN5 = nfet(0.60)(d=Y,    g=yb, s=VGND, b=VNB)
    MP5 = pfet(0.64)(d=Y,    g=yb, s=VPWR, b=VPB)


if __name__ == "__main__":
    sys.exit(netlist.hdl21_main(ump_c2_1))
