# ---------------------------------------------------------------
# page.py : ump_c2_1 datasheet sections and kit comparison
# ---------------------------------------------------------------

# kit cells of the kit build, each with its count in the bench
KIT_BUILD = {"sky130_fd_sc_hd__maj3_1": 1}
KIT_NAME  = "maj3_1 fed back"

# label, own figure, kit figure, ratio, unit, phrase
KIT_ROWS = [
    ("A to Y rise (ps)",           "c2_rise_ps",   "kit_rise_ps",   "rise_ratio",   "ps", "the A to Y rise"),
    ("A to Y fall (ps)",           "c2_fall_ps",   "kit_fall_ps",   "fall_ratio",   "ps", "the A to Y fall"),
    ("Energy per transition (fJ)", "c2_energy_fj", "kit_energy_fj", "energy_ratio", "fJ", "energy"),
]

KIT_TEXT = """\
A C-element made from kit cells is {kit} with its output fed back to input C. Both cells were simulated as \
extracted layouts, side by side in one deck (bench {bench} of signoff/umpirecells.toml), at {slew} ps input slew \
and {load} fF load with B as the enabling input. The energy is the supply energy of one rise and one fall, halved. \
The area of {kit} is taken from the kit's typical Liberty file.

{comparison}"""

# builder, title, text (None for the builder's own)
SECTIONS = [
    ("function",  "Function",                  None),
    ("pins",      "Pins",                      None),
    ("layout",    "Layout",                    None),
    ("switching", "Switching Characteristics", None),
    ("leakage",   "Leakage",                   None),
    ("kit",       "Comparison with the Kit",   KIT_TEXT),
]
