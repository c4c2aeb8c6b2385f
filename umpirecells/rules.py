# ---------------------------------------------------------------
# rules.py : SKY130 layers and periphery rules for the compiler
# ---------------------------------------------------------------

KIT = "sky130"
GRID_UM = 0.005

# ---------------------------------------------------------------
# layers (GDS layer, datatype)
# ---------------------------------------------------------------

LAYERS = {
    "nwell":      (64, 20),
    "nwell_lbl":  (64, 5),
    "nwell_pin":  (64, 16),
    "pwell_lbl":  (64, 59),
    "pwell_pin":  (122, 16),
    "diff":       (65, 20),
    "poly":       (66, 20),
    "licon":      (66, 44),
    "npc":        (95, 20),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "hvtp":       (78, 44),
    "li1":        (67, 20),
    "li1_pin":    (67, 16),
    "li1_lbl":    (67, 5),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1_pin":   (68, 16),
    "met1_lbl":   (68, 5),
    "areaid_sc":  (81, 4),
    "boundary":   (236, 0),
}

# ---------------------------------------------------------------
# widths, spacings, enclosures (um), by periphery rule
# ---------------------------------------------------------------

RULES = {
    "difftap.1":  0.15,    # diff width
    "difftap.3":  0.27,    # diff spacing
    "poly.1a":    0.15,    # poly width (gate length)
    "poly.2":     0.21,    # poly spacing
    "poly.4":     0.075,   # poly to diff
    "poly.7":     0.25,    # diff beyond gate
    "poly.8":     0.13,    # poly beyond gate
    "licon.1":    0.17,    # contact size
    "licon.2":    0.17,    # contact spacing
    "licon.5a":   0.04,    # diff around contact
    "licon.5c":   0.06,    # diff around contact, one direction
    "licon.8":    0.05,    # poly around poly contact
    "licon.8a":   0.08,    # poly around poly contact, one direction
    "licon.11":   0.05,    # diff contact to standard-cell gate
    "licon.14":   0.19,    # poly contact to diff
    "licon.9":    0.11,    # poly contact to psdm
    "licon.15":   0.10,    # npc around poly contact
    "npc.1":      0.27,    # npc width
    "li.1":       0.17,    # li1 width
    "li.3":       0.17,    # li1 spacing
    "li.5":       0.08,    # li1 around contact, one direction
    "li.6":       0.0561,  # li1 area
    "ct.1":       0.17,    # mcon size
    "ct.2":       0.19,    # mcon spacing
    "m1.1":       0.14,    # met1 width
    "m1.2":       0.14,    # met1 spacing
    "m1.4":       0.03,    # met1 around mcon
    "m1.5":       0.06,    # met1 around mcon, one direction
    "m1.6":       0.083,   # met1 area
    "nsd.2":      0.125,   # nsdm/psdm around diff
    "nwell.5":    0.18,    # nwell around p diff
    "difftap.9":  0.34,    # nwell to n diff
}

# ---------------------------------------------------------------
# row template (unithd and unithddbl sites)
# ---------------------------------------------------------------

SITE_WIDTH_UM   = 0.46
SINGLE_HEIGHT   = 2.72
DOUBLE_HEIGHT   = 5.44

RAIL_MET1_HALF  = 0.24     # met1 rail, 0.48 wide, centred on the cell edge
RAIL_LI1_HALF   = 0.085    # li1 rail under it
RAIL_MCON_PITCH = 0.46     # rail mcons on the li1 tracks
RAIL_MCON_X0    = 0.23

# vertical template of one single-height row, bottom rail at y = 0
NWELL_BOTTOM    = 1.305
NWELL_OVERHANG  = 0.19     # past the rail and the cell sides
NSDM_TOP        = 1.015
PSDM_BOTTOM     = 1.355
HVTP_BOTTOM     = 1.25
IMPLANT_OVERHANG = 0.19    # nsdm and psdm past the rails

POLY_PITCH_CONTACTED = 0.43   # poly, contact, poly at licon.11
POLY_PITCH_PLAIN     = 0.36   # poly, bare diff, poly at poly.2


def rule(name):
    if name not in RULES:
        raise KeyError(f"rules: no rule named {name}")
    return RULES[name]


def layer(name):
    if name not in LAYERS:
        raise KeyError(f"rules: no layer named {name}")
    return LAYERS[name]


def check_kit(kit):
    if kit != KIT:
        raise ValueError(f"rules: kit {kit} is not supported, only {KIT}")
    return kit


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 3)
