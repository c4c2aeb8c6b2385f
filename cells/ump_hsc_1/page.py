# ---------------------------------------------------------------
# page.py : ump_hsc_1 datasheet sections and kit comparison
# ---------------------------------------------------------------

# HSC area of the reference paper in NAND2 equivalents ("Performance
# Evaluation of Low-Power Handshake Protocol for Bundled-Data
# Asynchronous Circuits", section 4), and the kit's NAND2
REFERENCE = ("sky130_fd_sc_hd__nand2_1", 5.25)

# kit cells of the kit controller, each with its count in the bench
KIT_BUILD = {
    "sky130_fd_sc_hd__and2b_1": 2,
    "sky130_fd_sc_hd__maj3_1":  1,
    "sky130_fd_sc_hd__o21a_1":  2,
    "sky130_fd_sc_hd__inv_1":   1,
}
KIT_NAME = "kit controller"

# label, own figure, kit figure, ratio, unit, phrase
KIT_ROWS = [
    ("Firing from WREQ, to WACK (ps)",  "hsc_fire_w_ps",   "kitctl_fire_w_ps",   "fire_w_ratio",   "ps", "the firing from WREQ"),
    ("Firing from RREQ, to RACK (ps)",  "hsc_fire_r_ps",   "kitctl_fire_r_ps",   "fire_r_ratio",   "ps", "the firing from RREQ"),
    ("Write return, WREQ to WACK (ps)", "hsc_return_w_ps", "kitctl_return_w_ps", "return_w_ratio", "ps", "the write return"),
    ("Read return, RREQ to RACK (ps)",  "hsc_return_r_ps", "kitctl_return_r_ps", "return_r_ratio", "ps", "the read return"),
    ("Energy per handshake (fJ)",       "hsc_energy_fj",   "kitctl_energy_fj",   "energy_ratio",   "fJ", "energy"),
]

PROTOCOL_TEXT = """\
{description[Function]}

The table below walks a firing on the protocol model from the state just after the later request has \
risen, with both requests held high and one stored node moving at a time.

{firing}

The request order below is replayed on the model from reset until it returns there, and it passes through the \
write-blocked case. Each row gives the state settled after its request edge.

{blocked[write]}

The order below passes through the read-blocked case in the same way.

{blocked[read]}"""

LAYOUT_TEXT = """\
{default}

The reference paper gives the area of its HSC as {reference[count]} NAND2 equivalents ("Performance Evaluation of \
Low-Power Handshake Protocol for Bundled-Data Asynchronous Circuits", section 4). With {reference[cell]} at \
{reference[cell_area]} um2 in the kit's typical Liberty file, that is {reference[area]} um2, and ump_hsc_1 takes \
{reference[ratio]} times that area."""

LEAKAGE_TEXT = """\
{default}

The leakage of each stable state is given below, named by the Liberty condition on its pins.

{by_state}"""

SIZING_TEXT = """\
{description[Circuit]}

{sizing}

The widths are read from the committed CDL. Where a stage has more than one width, each is followed by the gates \
of its devices."""

KIT_TEXT = """\
The kit controller follows the same three stored nodes and is built from the kit cells below. The area of each is \
taken from the kit's typical Liberty file, and the kit controller's area is their sum.

{parts}

Both controllers were simulated side by side in one deck (bench {bench} of signoff/umpirecells.toml), ump_hsc_1 as \
its extracted layout, at {slew} ps input slew and {load} fF on each acknowledge. A firing is timed from the later \
request to the acknowledge of its own side, and a return from the falling request to its acknowledge while the \
other request is still high. The energy is the supply energy of one handshake, the mean of a handshake fired from \
each request.

{comparison}

{losses}"""

# builder, title, text (None for the builder's own)
SECTIONS = [
    ("protocol",  "Function and Protocol",              PROTOCOL_TEXT),
    ("pins",      "Pins",                               None),
    ("layout",    "Layout",                             LAYOUT_TEXT),
    ("switching", "Switching Characteristics",          None),
    ("leakage",   "Leakage",                            LEAKAGE_TEXT),
    ("sizing",    "Keeper Sizing",                      SIZING_TEXT),
    ("text",      "Timing Assumption",                  "{description[Timing Assumption]}"),
    ("kit",       "Comparison with the Kit Controller", KIT_TEXT),
]
